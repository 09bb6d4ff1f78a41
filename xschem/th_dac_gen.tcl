#!/usr/bin/env tclsh
# Types out th_dac.sch: 255 unit sources as separate instances, one switch pair and one inverter per bit.
# Run from the project root: tclsh xschem/th_dac_gen.tcl

set out {}
set lab 0
proc emit {s} { append ::out $s "\n" }
proc label {x y net {rot 0}} {
  incr ::lab
  emit "C {lab_pin.sym} $x $y $rot 0 {name=l$::lab sig_type=std_logic lab=$net}"
}
proc note {x y text} { emit "T {$text} $x $y 0 0 0.2 0.2 {}" }
set junc {ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0}
proc mos {model x y name W L nf d g s b {comment {}}} {
  emit "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name L=$L W=$W nf=$nf mult=1 $::junc model=$model spiceprefix=X}"
  label [expr {$x-20}] $y $g
  if {[string match n* $model]} { set dy -30 } else { set dy 30 }
  label [expr {$x+20}] [expr {$y+$dy}] $d 2
  label [expr {$x+20}] [expr {$y-$dy}] $s 2
  label [expr {$x+20}] $y $b 2
  if {$comment ne {}} { note [expr {$x+40}] [expr {$y+40}] $comment }
}

emit "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"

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

set f [open xschem/th_dac.sch w]
puts -nonewline $f $out
close $f
