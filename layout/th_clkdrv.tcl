# SIZES
# As xschem/th_clkdrv.sch: kind, total W, fingers and the net of each source/drain strip,
# left to right. Sources take the even strips, so a device's outer strips are on its rail
# and its drains have the least junction.
set l 0.15
set devices {
    Mpdn  n 0.42  1 {vss pdb}
    Mpdp  p 0.84  1 {vdd pdb}
    Mn0g  n 2     1 {vss gate0}
    Mp0g  p 1     1 {vdd c0}
    Mn0   n 2     1 {gate0 c0}
    Mp0   p 2     1 {c0 vdd}
    Mn1   n 4     1 {vss c}
    Mp1   p 8     2 {vdd c vdd}
    Mna   n 8     2 {vss pa vss}
    Mpa   p 36   12 {vdd pa vdd pa vdd pa vdd pa vdd pa vdd pa vdd}
    Mnb   n 48   12 {vss phi vss phi vss phi vss phi vss phi vss phi vss}
    Mpb   p 64   16 {vdd phi vdd phi vdd phi vdd phi vdd phi vdd phi vdd phi vdd phi vdd}
    Mnc   n 12    4 {vss phib vss phib vss}
    Mpc   p 96   32 {vdd phib vdd phib vdd phib vdd phib vdd phib vdd phib vdd phib vdd phib vdd phib vdd phib vdd phib vdd phib vdd phib vdd phib vdd phib vdd phib vdd}
}
# Columns of the chain, left to right: gate net, nmos, pmos. The pd inverter and the gating
# devices stand beside the input stage; phi and phib leave on two spines of the same width and
# length, mirror images about the gap between the last two stages.
set columns {
    pd   Mpdn Mpdp
    pdb  Mn0g Mp0g
    clk  Mn0  Mp0
    c0   Mn1  Mp1
    c    Mna  Mpa
    pa   Mnb  Mpb
    phi  Mnc  Mpc
}
set spine_w 1.2     ;# phi and phib: several via rows, about 1 ohm from a stage to its pin
set inner_w 0.5     ;# c0, c and pa, each one short gate load
set spine_gap 1.5   ;# phi to phib, edge to edge: they swing apart, so coupling counts twice
set strap_w 0.4     ;# m2 gate strap of a stage, on its input spine
set ring_gap 1.6    ;# finger edge to the rail side of a ring: the gate straps end between
set both_ends {Mnb Mpb Mnc Mpc}  ;# gate contacts at both ends of every finger: phi's and phib's edges
set lvt {Mnb}       ;# phi's pull-down: a low threshold speeds phi's fall where it is slowest, ss at -40 C

set out_dir [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out_dir
file delete {*}[glob -nocomplain $out_dir/th_clkdrv*.mag]

# DRAWING PROCEDURES
source [file join [file dirname [info script]] common draw.tcl]

# Single vias with metal 0.085 past the cut on every side.
proc via1 {x y} {at via1 $x $y 0.13 0.13; at m1 $x $y 0.16 0.16; at m2 $x $y 0.16 0.16}
proc via2 {x y} {at via2 $x $y 0.14 0.14; at m2 $x $y 0.185 0.185; at m3 $x $y 0.185 0.185}

set fp [pitch $l]

# DEVICES
foreach {name kind w nf nets} $devices {
    set wf [expr {round(100.0 * $w / $nf) / 100.0}]
    set dev($name) [list $kind $wf $nf $nets]
    set flavour [expr {$name in $lvt ? "_lvt" : ""}]
    set cell($name) [magic::gencell_makecell sky130::sky130_fd_pr__${kind}fet_01v8$flavour w $wf l $l nf $nf guard 0]
}
proc wf {name} {global dev; return [lindex $dev($name) 1]}
proc nf {name} {global dev; return [lindex $dev($name) 2]}
proc strip_x {name xc k} {global fp; return [expr {$xc + ($k - [nf $name] / 2.0) * $fp}]}

load th_clkdrv
select top cell

# ROWS
# nmos centred on y = 0 in a p+ ring, pmos above in one n-well in an n+ ring; vss is the
# bottom side of the p+ ring, vdd the top side of the n+ ring, both doubled in m2.
set wn 0; set wp 0
foreach {gate n p} $columns {set wn [expr {max($wn, [wf $n])}]; set wp [expr {max($wp, [wf $p])}]}
set yn 0.0
set vss_y [expr {$yn - $wn / 2 - $ring_gap}]
set p_ring_top [expr {$yn + $wn / 2 + 1.3}]  ;# room for a second gate contact row
set n_ring_bottom [expr {$p_ring_top + 1.6}]
set yp [expr {$n_ring_bottom + 1.3 + $wp / 2}]
set vdd_y [expr {$yp + $wp / 2 + $ring_gap}]
set strap_bottom [expr {$yn - $wn / 2 - 0.6}]
set strap_top [expr {$yp + $wp / 2 + 0.65}]
set pin_y [expr {$vss_y - 1.6}]

# A device at (xc, yc). A source strip of 2 um or more takes its via1 row and an m2 stub over
# its outer 0.7 um only, out to its rail, and each drain strip its via1 and via2 rows and m2
# over the rest, under the drain plate: no m2 runs beside a source over the finger, where it
# would add to the output's load. Narrower devices take m2 over the whole finger. A via2 span
# may be given by net, from yc. Both gate rows are tied by m1 bars that run left to the gate
# strap at gx. Returns the drain plate's rows.
proc fet {name xc yc gx {spans {}}} {
    global cell fp vss_y vdd_y
    lassign [set ::dev($name)] kind wf nf nets
    place $cell($name) $xc $yc
    set h [expr {$wf / 2.0}]
    set out [expr {$kind eq "n" ? -1 : 1}]
    set railed [expr {"vss" in $nets || "vdd" in $nets}]
    set stub [expr {$wf >= 2 && $railed ? 0.7 : 0}]
    # drain rows: from the stub's end plus a gap to the inner end
    set d1 [expr {$stub > 0 ? -$h + $stub + 0.35 : -$h}]
    set d2 $h
    if {$out > 0} {lassign [list [expr {-$d2}] [expr {-$d1}]] d1 d2}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip_x $name $xc $k]
        set net [lindex $nets $k]
        if {$net eq "vss" || $net eq "vdd"} {
            set rail [expr {$net eq "vss" ? $vss_y : $vdd_y}]
            if {$stub > 0} {
                set a [expr {$yc + $out * $h}]
                set b [expr {$yc + $out * ($h - $stub)}]
            } else {
                set a [expr {$yc + $out * $h}]
                set b [expr {$yc - $out * $h}]
            }
            rect m1 [expr {$x-0.13}] $a [expr {$x+0.13}] $b
            rect via1 [expr {$x-0.13}] [expr {min($a,$b)+0.06}] [expr {$x+0.13}] [expr {max($a,$b)-0.06}]
            rect m2 [expr {$x-0.14}] $rail [expr {$x+0.14}] [expr {$b - $out * 0.05}]
        } else {
            rect m1 [expr {$x-0.13}] [expr {$yc+$d1}] [expr {$x+0.13}] [expr {$yc+$d2}]
            rect via1 [expr {$x-0.13}] [expr {$yc+$d1+0.06}] [expr {$x+0.13}] [expr {$yc+$d2-0.06}]
            rect m2 [expr {$x-0.14}] [expr {$yc+$d1}] [expr {$x+0.14}] [expr {$yc+$d2}]
            lassign [expr {[dict exists $spans $net] ? [dict get $spans $net] : [list [expr {$d1+0.06}] [expr {$d2-0.06}]]}] y1 y2
            rect via2 [expr {$x-0.14}] [expr {$yc+$y1}] [expr {$x+0.14}] [expr {$yc+$y2}]
        }
    }
    # Gate bars over the kit's contact rows (a pmos's sit 0.045 further out).
    set off [expr {$kind eq "n" ? 0.16 : 0.205}]
    set last [expr {[strip_x $name $xc $nf] - $fp / 2 + 0.145}]
    # The kit contacts a multi-finger gate at one end only, the first finger at the bottom and
    # then alternately. A device in both_ends gets each finger's other end too: its poly runs out
    # between the kit's heads to a head of its own in a second row, 0.21 beyond the first, which
    # halves the poly from a contact to the channel.
    set both [expr {$name in $::both_ends && $nf > 1}]
    if {$both} {
        for {set k 0} {$k < $nf} {incr k} {
            set x [expr {$xc + ($k + 0.5 - $nf / 2.0) * $fp}]
            set side [expr {$k % 2 == 0 ? 1 : -1}]
            set y2 [expr {$yc + $side * ($h + $off + 0.655)}]
            rect poly [expr {$x-0.075}] [expr {$yc + $side * $h}] [expr {$x+0.075}] $y2
            at poly $x $y2 0.165 0.165
            at pc $x $y2 0.085 0.085
            at li $x $y2 0.165 0.085
            at mcon $x $y2 0.085 0.085
        }
    }
    foreach side {1 -1} {
        set ya [expr {$yc + $side * ($h + $off)}]
        set yb [expr {$yc + $side * ($h + $off + ($both ? 0.8 : 0.29))}]
        rect m1 [expr {$gx-0.16}] $ya $last $yb
        via1 $gx [expr {$yc + $side * ($h + $off + 0.145)}]
    }
    set ::rows($name) [list [expr {$yc+$d1}] [expr {$yc+$d2}]]
}

# Drain plate: m3 over the device's drain rows, from its strips of net out to x = sx.
proc plate {name xc yc net sx} {
    lassign [set ::dev($name)] kind wf nf nets
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {[lindex $nets $k] eq $net} {lappend xs [strip_x $name $xc $k]}
    }
    set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 0.2, $sx)}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $sx)}]
    rect m3 $x1 {*}[lindex $::rows($name) 0] $x2 [lindex $::rows($name) 1]
}

# Gate strap in m2 from below the nmos to above the pmos; with a width, also an m3 spine over
# it from y1 to y2 and a via2 row between the two.
proc strap {x {w 0} {y1 0} {y2 0}} {
    global strap_w strap_bottom strap_top
    rect m2 [expr {$x-$strap_w/2}] $strap_bottom [expr {$x+$strap_w/2}] $strap_top
    if {$w == 0} return
    rect m3 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2
    rect via2 [expr {$x-0.14}] [expr {max($y1, $strap_bottom)+0.1}] [expr {$x+0.14}] [expr {min($y2, $strap_top)-0.1}]
}

# PLACEMENT
# Left to right; each column's gate strap stands on the output spine of the one before, but
# for clk, which enters between the gating devices and the input stage.
set ring_left 0.0
set x [expr {$ring_left + 1.3}]
set i 0
foreach {gate n p} $columns {
    set half [expr {max([nf $n], [nf $p]) * $fp / 2}]
    set gx($i) $x
    if {$gate eq "phi"} {
        # The phib spine stands between the phi spine and the last stage: the two are mirror
        # images, and the stage's gate bars pass under phib in m1.
        set phib_x [expr {$x + $spine_w + $spine_gap}]
        set xc($i) [expr {$phib_x + $spine_w / 2 + 0.75 + $half}]
    } else {
        set xc($i) [expr {$x + ($gate eq "clk" ? $strap_w : $inner_w) / 2 + 0.75 + $half}]
    }
    set last_x [expr {$xc($i) + $half}]
    set x [expr {$last_x + 0.6 + ($gate eq "pa" ? $spine_w : $inner_w) / 2}]
    if {$gate eq "pdb"} {set x [expr {$last_x + 0.9}]}
    incr i
}
set ring_right [expr {$last_x + 1.3}]

# STAGES
# pd inverter; its output pdb is the gating devices' strap.
fet Mpdn $xc(0) $yn $gx(0)
fet Mpdp $xc(0) $yp $gx(0)
strap $gx(0)
plate Mpdn $xc(0) $yn pdb $gx(1)
plate Mpdp $xc(0) $yp pdb $gx(1)
strap $gx(1) $inner_w [expr {$yn - 0.9}] [expr {$yp + 0.9}]

# Input stage, a NAND of clk and pdb: Mn0g under Mn0 in series (gate0 on an m3 bar in the
# upper half of the fingers, c0 in the lower), Mp0g beside Mp0 (c0 on a bar at mid-finger),
# clk's strap between.
fet Mn0g $xc(1) $yn $gx(1) {gate0 {0.35 0.9}}
fet Mp0g $xc(1) $yp $gx(1) {c0 {-0.3 0.3}}
fet Mn0 $xc(2) $yn $gx(2) {gate0 {0.35 0.9} c0 {-0.9 -0.15}}
fet Mp0 $xc(2) $yp $gx(2)
strap $gx(2)
rect m3 [expr {[strip_x Mn0g $xc(1) 1] - 0.2}] [expr {$yn + 0.3}] [expr {[strip_x Mn0 $xc(2) 0] + 0.2}] [expr {$yn + 0.95}]
rect m3 [expr {[strip_x Mn0 $xc(2) 1] - 0.2}] [expr {$yn - 0.95}] $gx(3) [expr {$yn - 0.1}]
rect m3 [expr {[strip_x Mp0g $xc(1) 1] - 0.2}] [expr {$yp - 0.35}] $gx(3) [expr {$yp + 0.35}]
plate Mp0 $xc(2) $yp c0 $gx(3)
strap $gx(3) $inner_w [expr {$yn - 0.9}] [expr {$yp + 0.9}]

# Fanout stages c and pa.
foreach i {3 4} n {Mn1 Mna} p {Mp1 Mpa} out {c pa} {
    fet $n $xc($i) $yn $gx($i)
    fet $p $xc($i) $yp $gx($i)
    set next [expr {$i + 1}]
    plate $n $xc($i) $yn $out $gx($next)
    plate $p $xc($i) $yp $out $gx($next)
    strap $gx($next) $inner_w [expr {$yn - 0.9}] [expr {$yp + 0.9}]
}

# PHI AND PHIB
# Each output stage's drains join on an m3 plate over the fingers (a via1 and a via2 row on
# every drain strip), out to its spine; the spines run side by side, of one width and length,
# from the top of the pmos to the pins at the bottom edge.
set spine_top [expr {$yp + $wp / 2 - 1.05}]
fet Mnb $xc(5) $yn $gx(5)
fet Mpb $xc(5) $yp $gx(5)
plate Mnb $xc(5) $yn phi $gx(6)
plate Mpb $xc(5) $yp phi $gx(6)
strap $gx(6) $spine_w $pin_y $spine_top
fet Mnc $xc(6) $yn $gx(6)
fet Mpc $xc(6) $yp $gx(6)
plate Mnc $xc(6) $yn phib $phib_x
plate Mpc $xc(6) $yp phib $phib_x
strap $phib_x $spine_w $pin_y $spine_top

# INPUT PINS' STUBS
foreach x [list $gx(0) $gx(2)] {
    via2 $x [expr {$strap_bottom + 0.2}]
    rect m3 [expr {$x-0.25}] $pin_y [expr {$x+0.25}] [expr {$strap_bottom + 0.385}]
}

# GUARD RINGS AND RAILS
ring psd psc $ring_left $vss_y $ring_right $p_ring_top
ring nsd nsc $ring_left $n_ring_bottom $ring_right $vdd_y
rect nwell [expr {$ring_left-0.45}] [expr {$n_ring_bottom-0.45}] [expr {$ring_right+0.45}] [expr {$vdd_y+0.45}]
# The m2 rails run 1.9 um wide, out from the rows; vdd's is doubled in m3 (no m3 crosses it; the
# spines cross vss's). The last stages at the right end draw most of the current.
foreach y [list $vss_y $vdd_y] out {-1 1} {
    rect m1 [expr {$ring_left-0.115}] [expr {$y-0.3}] [expr {$ring_right+0.115}] [expr {$y+0.3}]
    rect via1 [expr {$ring_left+0.3}] [expr {$y-0.13}] [expr {$ring_right-0.3}] [expr {$y+0.13}]
    rect m2 [expr {$ring_left-0.115}] [expr {$y-0.5*$out}] [expr {$ring_right+0.115}] [expr {$y+1.4*$out}]
}
rect m3 [expr {$ring_left-0.115}] [expr {$vdd_y-0.5}] [expr {$ring_right+0.115}] [expr {$vdd_y+1.4}]
foreach dy {0 0.7} {
    rect via2 [expr {$ring_left+0.3}] [expr {$vdd_y+$dy-0.14}] [expr {$ring_right-0.3}] [expr {$vdd_y+$dy+0.14}]
}

# PORTS
proc pin {name layer x y} {
    at $layer $x $y 0.15 0.15
    label $name c $layer
    port make
}
pin vdd m2 [expr {$ring_right - 0.3}] $vdd_y
pin vss m2 [expr {$ring_right - 0.3}] $vss_y
pin pd m3 $gx(0) [expr {$pin_y + 0.3}]
pin clk m3 $gx(2) [expr {$pin_y + 0.3}]
pin phi m3 $gx(6) [expr {$pin_y + 0.3}]
pin phib m3 $phib_x [expr {$pin_y + 0.3}]

# OUTPUT
cd $out_dir
cellname delete (UNNAMED)
writeall force
gds write th_clkdrv.gds
quit -noprompt
