#!/usr/bin/env tclsh
# Types out th_dac.sch: per bit, 2^k unit sources as one many-finger device, one switch pair and one inverter.
# Run from the project root: tclsh xschem/th_dac_gen.tcl

source [file join [file dirname [info script]] schlib.tcl]
header xschem/th_dac_gen.tcl


# PORTS
set n 0
foreach {p kind} {vdd iopin vss iopin vbp_ref ipin t0 ipin t1 ipin t2 ipin t3 ipin t4 ipin t5 ipin t6 ipin t7 ipin outp opin outn opin} {
  incr n
  emit "C {$kind.sym} -400 [expr {-600 + 40*$n}] 0 0 {name=p$n lab=$p}"
}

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

  # unit sources: the bit's 2^k units as one device of 2^k fingers, 2 um each. The kit draws a
  # device's mismatch with sigma over sqrt(W L) of all its fingers, the spread of the sum of 2^k
  # independent units, so each bit's weight varies as the unit array's; one instance per bit
  # instead of 255 keeps the channel and calibration runs short.
  set x 1600
  set wu [expr {2 * $units}]
  mos pfet_01v8 $x [expr {$y + 150}] Mu$k $wu 0.5 $units cs$k vbp_ref vdd vdd {I_U x 2^k, copies of the vbp_ref diode}
}

save [file join [file dirname [info script]] th_dac.sch]
