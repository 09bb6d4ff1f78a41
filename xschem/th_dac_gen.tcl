#!/usr/bin/env tclsh
# Types out th_dac.sch: per bit, 2^k unit sources as one many-finger device, one switch pair and one
# inverter; a local bias that turns vbp_ref into the units' gate voltage.
# Run from the project root: tclsh xschem/th_dac_gen.tcl

source [file join [file dirname [info script]] schlib.tcl]
header xschem/th_dac_gen.tcl
note -400 -800 {Units: W 4 L 3.2 um, 12.8 times the area of the W 2 L 0.5 units they replace, each still
carrying I_U. The kit's mismatch is a threshold shift of sigma 5.86 mV/sqrt(W L); at vbp_ref's own
current density the long units run with gm/I near 14 (1/V), so area alone would take the carry step's
sigma only from 0.95 to about 0.39 half steps. A local diode of the units' own shape (W/L 1.25) runs
them at gm/I near 6: about 1 % per unit, 0.16 half steps for the mid-scale carry (255 units).
vbp_ref sees only Mref, two units of the old shape that copy the bias's diode; Mref's, the NMOS
mirror's and Mld's errors scale every unit alike and leave the steps' ratios alone.}

# PORTS
set n 0
foreach {p kind} {vdd iopin vss iopin vbp_ref ipin t0 ipin t1 ipin t2 ipin t3 ipin t4 ipin t5 ipin t6 ipin t7 ipin outp opin outn opin} {
  incr n
  emit "C {$kind.sym} -400 [expr {-600 + 40*$n}] 0 0 {name=p$n lab=$p}"
}

# LOCAL BIAS
# 2 I_U from vbp_ref, x4 in the NMOS mirror, into 8 units' worth of diode: 8 I_U sets vbu with a
# gm that settles the units' 18 pF of gate in about 0.1 us. L 2 NMOS at weak inversion keeps the
# mirror output saturated with vbu at 0.2 V (ss, 1.62 V, -40 C).
mos pfet_01v8 0 -1200 Mref 4 0.5 2 nref vbp_ref vdd vdd {2 units of the bias diode's shape (W 2 L 0.5): 2 I_U}
mos nfet_01v8 400 -1200 Mn1 10 2 2 nref nref vss vss {NMOS diode}
mos nfet_01v8 800 -1200 Mn2 40 2 8 vbu nref vss vss {4x Mn1: 8 I_U into Mld}
mos pfet_01v8 1200 -1200 Mld 32 3.2 8 vbu vbu vdd vdd {8 units' diode: the units' gate}

# CELLS: bit 0 is the half step (1 unit), bit k has 2^k units
for {set k 0} {$k < 8} {incr k} {
  set units [expr {$k == 0 ? 1 : 1 << $k}]
  set y [expr {$k * 600}]

  # complement of the bit
  set wn [expr {$k >= 6 ? 1.68 : 0.42}]
  set wp [expr {$k >= 6 ? 3.36 : 0.84}]
  mos nfet_01v8 0 $y Minvn$k $wn 0.15 1 t${k}b t$k vss vss [expr {$k == 6 ? {inverter, 4x for the large switch gates} : {inverter for the complement}}]
  mos pfet_01v8 400 $y Minvp$k $wp 0.15 1 t${k}b t$k vdd vdd {2x n for a balanced edge}

  # switch pair: bit 1 turns on the outp side
  set wsw [expr {0.5 * $units}]
  set nf [expr {$units >= 8 ? $units / 8 : 1}]
  if {$wsw < 0.5} { set wsw 0.5 }
  mos pfet_01v8_lvt 800 $y Mswp$k $wsw 0.35 $nf outp t${k}b cs$k vdd {lvt, 0.5 um per unit, cascodes the sources}
  mos pfet_01v8_lvt 1200 $y Mswn$k $wsw 0.35 $nf outn t$k cs$k vdd {same as the outp side}

  # unit sources: the bit's 2^k units as one device of 2^k fingers, W 4 L 3.2 each. The kit draws a
  # device's mismatch with sigma over sqrt(W L) of all its fingers, the spread of the sum of 2^k
  # independent units, so each bit's weight varies as the unit array's; one instance per bit
  # instead of 255 keeps the schematic's runs short (the drawn array has 255 separate units).
  set x 1600
  set wu [expr {4 * $units}]
  mos pfet_01v8 $x [expr {$y + 150}] Mu$k $wu 3.2 $units cs$k vbu vdd vdd {I_U x 2^k, copies of Mld}
}

save [file join [file dirname [info script]] th_dac.sch]
