# Drawing primitives shared by the cells' layout scripts, not a cell of its own: boxes on the
# 5 nm grid, a box about its centre, a tap ring, and the kit's devices made and placed. Each script sources this file before it draws.

proc grid {v} {return [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]]um [grid [expr {min($y1,$y2)}]]um \
        [grid [expr {max($x1,$x2)}]]um [grid [expr {max($y1,$y2)}]]um
    paint $layer
}

proc at {layer x y hw hh} {rect $layer [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}]}

# Tap ring on its contact centreline: diffusion, contacts, li and m1 all round.
proc ring {diff cont x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diff [expr {$a-0.145}] [expr {$b-0.145}] [expr {$c+0.145}] [expr {$d+0.145}]
        rect li [expr {$a-0.085}] [expr {$b-0.085}] [expr {$c+0.085}] [expr {$d+0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $cont [expr {$a+0.3}] [expr {$b-0.085}] [expr {$c-0.3}] [expr {$d+0.085}]
        rect mcon [expr {$a+0.3}] [expr {$b-0.085}] [expr {$c-0.3}] [expr {$d+0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $cont [expr {$a-0.085}] [expr {$b+0.3}] [expr {$c+0.085}] [expr {$d-0.3}]
        rect mcon [expr {$a-0.085}] [expr {$b+0.3}] [expr {$c+0.085}] [expr {$d-0.3}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect m1 [expr {$a-0.115}] [expr {$b-0.115}] [expr {$c+0.115}] [expr {$d+0.115}]
    }
}

proc device {kind w l nf args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__${kind} w $w l $l nf $nf guard 0 {*}$args]
}

proc place {cell x y {orient 0}} {
    box position [grid $x]um [grid $y]um
    return [getcell $cell $orient child 0 0]
}

# Finger pitch of the kit's generator, contacted diffusion between gates.
proc pitch {l} {return [expr {2 * ceil(max($l, 0.185) / 0.01 - 1e-6) * 0.005 + 0.29}]}
