#!/usr/bin/env tclsh
# Types out th_dac.sch: 255 unit sources as separate instances, one switch pair and one inverter per bit.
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

  # unit sources, one instance each so that each draws its own mismatch
  for {set u 0} {$u < $units} {incr u} {
    set x [expr {1600 + 400 * ($u % 32)}]
    set yy [expr {$y + 150 * ($u / 32)}]
    mos pfet_01v8 $x $yy Mu${k}_$u 2 0.5 1 cs$k vbp_ref vdd vdd {I_U unit, copy of the vbp_ref diode}
  }
}

save [file join [file dirname [info script]] th_dac.sch]
