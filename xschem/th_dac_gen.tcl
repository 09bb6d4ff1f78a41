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
vbp_ref sees only Mref, four fingers of the bias diode's shape; Mref's, the NMOS mirror's and Mld's
errors scale every unit alike and leave the steps' ratios alone.}

# PORTS
set n 0
foreach {p kind} {vdd iopin vss iopin vbp_ref ipin t0 ipin t1 ipin t2 ipin t3 ipin t4 ipin t5 ipin t6 ipin t7 ipin outp opin outn opin} {
  incr n
  emit "C {$kind.sym} -400 [expr {-600 + 40*$n}] 0 0 {name=p$n lab=$p}"
}

# LOCAL BIAS
# ref_units copies of the bias diode (W 2 L 0.5, I_U each) feed an NMOS mirror of one W 5 L 2 finger
# per I_U, which sinks diode_units x I_U from Mld, diode_units units of the array's own shape. After
# pd falls, vbu slews from about 0.95 V (ss_cold) and must settle within the calibration's first step,
# about 230 ns after bias_ok: 32 units settle the units' 18 pF to 0.6 mV (0.5 % of I_U) 180 ns after
# bias_ok at ss_cold, 8 units took 660 ns. L 2 NMOS in weak inversion keep the mirror output
# saturated with vbu at 0.24 V (ss, 1.62 V, -40 C).
set ref_units 4
set diode_units 32
mos pfet_01v8 0 -1200 Mref [expr {2 * $ref_units}] 0.5 $ref_units nref vbp_ref vdd vdd {copies of the bias diode (W 2 L 0.5 a finger): I_U a finger}
mos nfet_01v8 400 -1200 Mn1 [expr {5 * $ref_units}] 2 $ref_units nref nref vss vss {NMOS diode, I_U a finger}
mos nfet_01v8 800 -1200 Mn2 [expr {5 * $diode_units}] 2 $diode_units vbu nref vss vss {the same fingers: diode_units x I_U into Mld}
mos pfet_01v8 1200 -1200 Mld [expr {4 * $diode_units}] 3.2 $diode_units vbu vbu vdd vdd {units of the array: the units' gate}

# CELLS: bit 0 is the half step (1 unit), bit k has 2^k units
for {set k 0} {$k < 8} {incr k} {
  set units [expr {$k == 0 ? 1 : 1 << $k}]
  set y [expr {$k * 600}]

  # complement of the bit
  set wn [expr {$k >= 6 ? 1.68 : 0.42}]
  set wp [expr {$k >= 6 ? 3.36 : 0.84}]
  mos nfet_01v8 0 $y Minvn$k $wn 0.15 1 t${k}b t$k vss vss [expr {$k == 6 ? {inverter, 4x for the large switch gates} : {inverter for the complement}}]
  mos pfet_01v8 400 $y Minvp$k $wp 0.15 1 t${k}b t$k vdd vdd {2x n for a balanced edge}

  # switch pair: bit 1 turns on the outp side. With low-threshold switches of 0.125 um a unit the
  # on switch sat in triode at the high track common mode (0.63 V, ff_hot), the drawn cs node
  # (0.4 to 0.65 pF) followed tp through it over about a nanosecond, and the held value kept 2 % of
  # the symbol before (held_memory 8.1 mV, channel ff_hot, the DAC extracted). Standard-threshold
  # switches of 0.5 um a unit, bodies on vdd, keep cs off tp: 1.2 mV there, 2.5 mV at ss_cold, and
  # the units stay saturated at ss_cold (dac_range 74.3 mV).
  set wsw [expr {max(0.5, 0.5 * $units)}]
  set nf [expr {$units >= 8 ? $units / 8 : 1}]
  mos pfet_01v8 800 $y Mswp$k $wsw 0.35 $nf outp t${k}b cs$k vdd {standard threshold, fingers of 4 um}
  mos pfet_01v8 1200 $y Mswn$k $wsw 0.35 $nf outn t$k cs$k vdd {same as the outp side}

  # unit sources: the bit's 2^k units as one device of 2^k fingers, W 4 L 3.2 each. The kit draws a
  # device's mismatch with sigma over sqrt(W L) of all its fingers, the spread of the sum of 2^k
  # independent units, so each bit's weight varies as the unit array's; one instance per bit
  # instead of 255 keeps the schematic's runs short (the drawn array has 255 separate units).
  set x 1600
  set wu [expr {4 * $units}]
  mos pfet_01v8 $x [expr {$y + 150}] Mu$k $wu 3.2 $units cs$k vbu vdd vdd {I_U x 2^k, copies of Mld}
}

save [file join [file dirname [info script]] th_dac.sch]
