# SIZES
# As in xschem/th_dac.sch: units of one W 4 L 3.2 finger, 2^k for bit k and one for the half step;
# the local bias's diode of diode_units units in the same array; standard-threshold switches of 0.5 um a unit.
set unit_w 4.0;     set unit_l 3.2
set diode_units 32; set ref_units 4
set mirror_w 5.0;   set mirror_l 2.0
set ref_w 2.0;      set ref_l 0.5
set switch_l 0.35;  set inverter_l 0.15

set out_dir [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out_dir
file delete {*}[glob -nocomplain $out_dir/*.mag]

# DRAWING PROCEDURES
source [file join [file dirname [info script]] common draw.tcl]

proc via1 {x y {along v}} {
    at via1 $x $y 0.13 0.13
    if {$along eq "v"} {at m1 $x $y 0.13 0.18; at m2 $x $y 0.18 0.13} else {at m1 $x $y 0.18 0.13; at m2 $x $y 0.13 0.18}
}
proc via2 {x y} {at via2 $x $y 0.14 0.14; at m2 $x $y 0.14 0.19; at m3 $x $y 0.19 0.165}
proc stack12 {x y} {via1 $x $y h; via2 $x $y}
proc via2box {x y hw hh} {at via2 $x $y $hw $hh; at m2 $x $y [expr {$hw+0.09}] [expr {$hh+0.09}]; at m3 $x $y [expr {$hw+0.09}] [expr {$hh+0.09}]}

# One side of a ring: a horizontal tap line.
proc tapline {diff cont x1 x2 y} {
    rect $diff $x1 [expr {$y-0.145}] $x2 [expr {$y+0.145}]
    rect li [expr {$x1+0.06}] [expr {$y-0.085}] [expr {$x2-0.06}] [expr {$y+0.085}]
    rect $cont [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
    rect mcon [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
    rect m1 $x1 [expr {$y-0.115}] $x2 [expr {$y+0.115}]
}

# A path of width w from (x1, y1) to (x2, y2), its ends carried past the points by half the width.
proc strap {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
}

# The kit's generator puts a device's diffusion 0.18 um (0.155 um for the W 5 L 2 NMOS) below its
# origin when the gate contacts are on top, above it when they are below; gate contact pads lie
# 0.205 to 0.435 um (0.16 to 0.39) beyond the diffusion.
set pad_in 0.205;  set pad_out 0.435

# DEVICES
# Every generated cell is made before the top cell is loaded.
proc switch_size {k} {
    set units [expr {$k == 0 ? 1 : 1 << $k}]
    set nf [expr {$units >= 8 ? $units / 8 : 1}]
    return [list $nf [expr {max(0.5, 0.5 * $units) / $nf}]]
}
set unit_cell [device pfet_01v8 $unit_w $unit_l 1 topc 0 botc 1]
for {set k 0} {$k < 8} {incr k} {
    lassign [switch_size $k] nf wf
    set switch_cell($k) [device pfet_01v8 $wf $switch_l $nf topc 1 botc 0]
    set wn($k) [expr {$k >= 6 ? 1.68 : 0.42}]
    set wp($k) [expr {$k >= 6 ? 3.36 : 0.84}]
    set inverter_p($k) [device pfet_01v8 $wp($k) $inverter_l 1 topc 1 botc 0]
    set inverter_n($k) [device nfet_01v8 $wn($k) $inverter_l 1 topc 0 botc 1]
}
set mirror_nf [expr {$ref_units + $diode_units}]
set mirror_cell [device nfet_01v8 $mirror_w $mirror_l $mirror_nf topc 1 botc 0]
set ref_cell [device pfet_01v8 $ref_w $ref_l $ref_units topc 0 botc 1]

load th_dac
select top cell

# UNIT ARRAY
# 27 x 11 slots, point-symmetric about the half-step unit in the centre: each pair of opposite
# slots holds one bit's (or the diode's) units. Pairs are taken in order of distance from the
# centre and dealt out in a ruler sequence (bit 7 every second pair, bit 6 every fourth, ...), the
# diode's 16 pairs evenly among them, so every bit has its centroid in the centre and about the
# same spread. Ten slots at the ends of the outer rows and a ring of dummies (gates, sources and
# drains on vdd) hold no unit.
set px 4.4;  set py 9.9          ;# unit pitch, a row with its channel of tracks above it
set cols 13; set rows 5          ;# active slots from -cols to cols, -rows to rows
set spares {13 5 -13 -5 -13 5 13 -5 13 4 -13 -4 -13 4 13 -4 13 3 -13 -3}
foreach {c r} $spares {set role($c,$r) dummy}

set slots {}
for {set r 0} {$r <= $rows} {incr r} {
    for {set c -$cols} {$c <= $cols} {incr c} {
        if {($r == 0 && $c <= 0) || [info exists role($c,$r)]} continue
        lappend slots [list $c $r [expr {hypot($c * $px, $r * $py)}] [expr {atan2($r, $c)}]]
    }
}
set slots [lsort -real -index 2 [lsort -real -index 3 $slots]]
set pairs [llength $slots]
set diode_pairs [expr {$diode_units / 2}]
for {set j 0} {$j < $diode_pairs} {incr j} {set diode_slot([expr {int(($j + 0.5) * $pairs / $diode_pairs)}]) 1}
set n 0
set i 0
foreach slot $slots {
    lassign $slot c r
    if {[info exists diode_slot($n)]} {
        set b ld
    } else {
        incr i
        set b [expr {7 - int(log($i & -$i) / log(2) + 0.5)}]
    }
    set role($c,$r) $b
    set role([expr {-$c}],[expr {-$r}]) $b
    incr n
}
set role(0,0) 0
set count 0
foreach key [array names role] {if {$role($key) ne "dummy"} {incr count}}
if {$count != 255 + $diode_units} {error "array holds $count units"}

# Channel tracks above each row's devices (m2, 0.3 um): vdd for sources, cs0 to cs7, ld for the
# diode's drains, and vbu under the next row's gate bar. The diode's current leaves on ld, so no
# current flows in vbu, which only carries the gates: every gate sees the same voltage.
set track_vdd 2.63
set tap_y 3.0
set track_cs 3.13
set track_ld 7.13
set track_vbu [expr {$py - 2.14}]
set strip_x 1.745
set strip_top 2.18
set bar_lo -2.255; set bar_hi -2.025

set ring_x [expr {($cols + 1) * $px + 2.8}]
set ring_bottom [expr {-($rows + 1) * $py - 3.1}]
set ring_top [expr {($rows + 1) * $py + $track_vdd + 1.0}]
proc collector {k} {return [expr {65.4 + 0.8 * $k}]}  ;# cs0 to cs7, then vbu (8) and ld (9)

proc drain_to {x y track} {
    global strip_top
    rect m1 [expr {$x-0.115}] [expr {$y+$strip_top-0.1}] [expr {$x+0.115}] [expr {$y+$track}]
    via1 $x [expr {$y+$track}]
}

for {set r [expr {-$rows - 1}]} {$r <= $rows + 1} {incr r} {
    set y [expr {$r * $py}]
    set first ""
    array unset drains
    for {set c [expr {-$cols - 1}]} {$c <= $cols + 1} {incr c} {
        set x [expr {$c * $px}]
        place $unit_cell $x $y
        set b dummy
        if {abs($c) <= $cols && abs($r) <= $rows} {set b $role($c,$r)}
        drain_to [expr {$x-$strip_x}] $y $track_vdd
        if {$b eq "dummy"} {
            drain_to [expr {$x+$strip_x}] $y $track_vdd
            rect m1 [expr {$x-1.86}] [expr {$y+$bar_lo}] [expr {$x-1.58}] [expr {$y-1.82}]
            continue
        }
        if {$first eq ""} {set first $x}
        set last $x
        if {$b eq "ld"} {
            drain_to [expr {$x+$strip_x}] $y $track_ld
        } else {
            drain_to [expr {$x+$strip_x}] $y [expr {$track_cs + 0.5 * $b}]
            lappend drains($b) [expr {$x+$strip_x}]
        }
        via1 $x [expr {$y + ($bar_lo + $bar_hi) / 2}] h
    }
    if {$first ne ""} {rect m1 [expr {$first-1.58}] [expr {$y+$bar_lo}] [expr {$last+1.58}] [expr {$y+$bar_hi}]}

    # CHANNEL ABOVE THE ROW
    # An n-tap line just above the row keeps every unit within reach of a tap; its li meets m1
    # only at the source strips.
    rect nsd -$ring_x [expr {$y+$tap_y-0.145}] $ring_x [expr {$y+$tap_y+0.145}]
    rect li -$ring_x [expr {$y+$tap_y-0.085}] $ring_x [expr {$y+$tap_y+0.085}]
    for {set c [expr {-$cols - 1}]} {$c <= $cols + 1} {incr c} {
        set x [expr {$c * $px - $strip_x}]
        at nsc $x [expr {$y+$tap_y}] 0.085 0.085
        at mcon $x [expr {$y+$tap_y}] 0.085 0.085
        rect m1 [expr {$x-0.115}] [expr {$y+$track_vdd}] [expr {$x+0.115}] [expr {$y+$tap_y+0.145}]
    }
    strap m2 0.3 -$ring_x [expr {$y+$track_vdd}] $ring_x [expr {$y+$track_vdd}]
    foreach side {-1 1} {via1 [expr {$side*$ring_x}] [expr {$y+$track_vdd}]}
    if {abs($r) <= $rows} {
        # A bit's track runs only from its row's units to the nearer collector: a track across
        # the whole array in every row gave each cs node 0.4 pF, which its switch (up to 35 kohm
        # for the small bits) charges over several ns, so the held value remembered the line.
        for {set k 0} {$k < 8} {incr k} {
            if {![info exists drains($k)]} continue
            set ty [expr {$y + $track_cs + 0.5 * $k}]
            set lo [tcl::mathfunc::min {*}$drains($k)]
            set hi [tcl::mathfunc::max {*}$drains($k)]
            set side [expr {$lo + $hi < 0 ? -1 : 1}]
            set xc [expr {$side * [collector $k]}]
            strap m2 0.3 [expr {$side < 0 ? $xc : $lo}] $ty [expr {$side < 0 ? $hi : $xc}] $ty
            via2 $xc $ty
        }
        strap m2 0.3 -[collector 9] [expr {$y+$track_ld}] [expr {($cols+0.5)*$px}] [expr {$y+$track_ld}]
        via2 -[collector 9] [expr {$y+$track_ld}]
    }
    if {$r < $rows} {
        strap m2 0.3 -[collector 8] [expr {$y+$track_vbu}] [expr {($cols+0.5)*$px}] [expr {$y+$track_vbu}]
        via2 -[collector 8] [expr {$y+$track_vbu}]
    }
}

# VDD STRAPS, RING AND WELL
foreach c {-12 -8 -4 0 4 8 12} {
    set x [expr {$c * $px}]
    strap m3 1.0 $x [expr {-($rows+1)*$py+$track_vdd}] $x [expr {($rows+1)*$py+$track_vdd}]
    for {set r [expr {-$rows - 1}]} {$r <= $rows + 1} {incr r} {via2 $x [expr {$r*$py+$track_vdd}]}
}
ring nsd nsc -$ring_x $ring_bottom $ring_x $ring_top

# COLLECTORS
# cs0 to cs7 on m3 at both sides of the array, up to the channel under the switches; vbu and ld at
# the left, down to the NMOS mirror, where they join.
set cc_y [expr {$ring_top + 0.9}]
for {set k 0} {$k < 8} {incr k} {
    set ty [expr {$cc_y + 0.5 * $k}]
    foreach side {-1 1} {
        set x [expr {$side*[collector $k]}]
        strap m3 0.4 $x [expr {-$rows*$py+$track_cs+0.5*$k}] $x $ty
        via2 $x $ty
    }
    strap m2 0.3 -[collector $k] $ty [collector $k] $ty
}

# SWITCHES
# Bit 7 innermost; the outn switches on the right and the outp switches on the left, their mirror
# image. Sources drop on m3 to their cs track, drains join the output bus over the row, and the
# gates rise to the gate channel (t on the right, its complement on the left).
set switch_y [expr {$cc_y + 6.1}]
set switch_pitch [pitch $switch_l]
set gate_y [expr {$switch_y + 3.2}]
set inner 13.8
set x0 $inner
foreach k {7 6 5 4 3 2 1 0} {
    lassign [switch_size $k] nf wf
    set width [expr {$nf * $switch_pitch + 0.29}]
    set xc [expr {$x0 + $width / 2}]
    set x0 [expr {$x0 + $width + 1.0}]
    foreach side {-1 1} {
        place $switch_cell($k) [expr {$side*$xc}] [expr {$switch_y+0.18}]
        for {set j 0} {$j <= $nf} {incr j} {
            set xs [expr {$side * ($xc + ($j - $nf / 2.0) * $switch_pitch)}]
            if {$j % 2 == 0} {
                rect m1 [expr {$xs-0.115}] [expr {$switch_y-1.58}] [expr {$xs+0.115}] [expr {$switch_y-$wf/2}]
                stack12 $xs [expr {$switch_y-1.4}]
                strap m3 0.3 $xs [expr {$switch_y-1.4}] $xs [expr {$cc_y+0.5*$k}]
                via2 $xs [expr {$cc_y+0.5*$k}]
            } else {
                via1 $xs $switch_y
            }
        }
        set gates [expr {($nf - 1) / 2.0 * $switch_pitch + 0.155}]
        set pad [expr {$switch_y + $wf / 2}]
        rect m1 [expr {$side*$xc-$gates}] [expr {$pad+$pad_in}] [expr {$side*$xc+$gates}] [expr {$pad+$pad_out}]
        rect m1 [expr {$side*$xc-0.15}] [expr {$pad+$pad_in}] [expr {$side*$xc+0.15}] [expr {$gate_y+0.5*$k}]
        via1 [expr {$side*$xc}] [expr {$gate_y+0.5*$k}]
        set stub($k,$side) [expr {$side*$xc}]
    }
}
set outer $x0
# Output buses, 1 um of m2 over each row, and risers 1.8 um wide to the pins.
set riser_x [expr {$inner - 1.6}]
foreach side {-1 1} {
    rect m2 [expr {$side*($inner-2.5)}] [expr {$switch_y-0.5}] [expr {$side*$outer}] [expr {$switch_y+0.5}]
    via2box [expr {$side*$riser_x}] $switch_y 0.75 0.35
}

# INVERTERS
# One column a bit between the risers: the pfet above vdd's tap line, the nfet under vss's, gates
# facing. t comes down on m3 at the column's right to the gate and on to the right gate channel; the
# complement goes down at its left to the left channel, so the two channels never meet.
set column 2.8
set vdd_y [expr {$gate_y + 4.8}]
set pfet_bottom [expr {$vdd_y + 0.6}]
set mid_y [expr {$pfet_bottom + 4.6}]
set nfet_bottom [expr {$mid_y + 1.0}]
set vss_y [expr {$nfet_bottom + 2.3}]
set top_y [expr {$vss_y + 1.8}]
set inverter_x [expr {3.5 * $column + 1.1}]
for {set k 0} {$k < 8} {incr k} {
    set x [expr {($k - 3.5) * $column}]
    place $inverter_p($k) $x [expr {$pfet_bottom+$wp($k)/2+0.18}]
    place $inverter_n($k) $x [expr {$nfet_bottom+$wn($k)/2-0.155}]
    set ptop [expr {$pfet_bottom + $wp($k)}]
    set ntop [expr {$nfet_bottom + $wn($k)}]
    # sources to the tap lines
    rect m1 [expr {$x+0.105}] $vdd_y [expr {$x+0.335}] [expr {$pfet_bottom+0.1}]
    rect m1 [expr {$x+0.105}] [expr {$ntop-0.1}] [expr {$x+0.335}] $vss_y
    # gate
    rect m1 [expr {$x-0.145}] [expr {$ptop+$pad_in}] [expr {$x+0.145}] [expr {$nfet_bottom-0.16}]
    rect m1 $x [expr {$mid_y-0.13}] [expr {$x+0.6}] [expr {$mid_y+0.13}]
    via1 [expr {$x+0.6}] $mid_y h
    rect m2 [expr {$x+0.47}] [expr {$mid_y-0.19}] [expr {$x+1.09}] [expr {$mid_y+0.19}]
    via2 [expr {$x+0.95}] $mid_y
    strap m3 0.3 [expr {$x+0.95}] $top_y [expr {$x+0.95}] [expr {$gate_y+0.5*$k}]
    via2 [expr {$x+0.95}] [expr {$gate_y+0.5*$k}]
    strap m2 0.3 [expr {$x+0.95}] [expr {$gate_y+0.5*$k}] $stub($k,1) [expr {$gate_y+0.5*$k}]
    set t_x($k) [expr {$x+0.95}]
    # output
    via1 [expr {$x-0.22}] [expr {$ptop-0.2}]
    via1 [expr {$x-0.22}] [expr {$nfet_bottom+0.2}]
    rect m2 [expr {$x-0.35}] [expr {$ptop-0.33}] [expr {$x-0.09}] [expr {$nfet_bottom+0.33}]
    rect m2 [expr {$x-0.95}] [expr {$mid_y-0.13}] [expr {$x-0.09}] [expr {$mid_y+0.13}]
    via2 [expr {$x-0.95}] $mid_y
    strap m3 0.3 [expr {$x-0.95}] $mid_y [expr {$x-0.95}] [expr {$gate_y+0.5*$k}]
    via2 [expr {$x-0.95}] [expr {$gate_y+0.5*$k}]
    strap m2 0.3 $stub($k,-1) [expr {$gate_y+0.5*$k}] [expr {$x-0.95}] [expr {$gate_y+0.5*$k}]
}
rect nwell [expr {-$inverter_x-0.4}] [expr {$vdd_y-0.5}] [expr {$inverter_x+0.4}] [expr {$mid_y-0.2}]
tapline nsd nsc -$inverter_x $inverter_x $vdd_y
tapline psd psc -$inverter_x $inverter_x $vss_y

# WELL
rect nwell [expr {-$ring_x-0.6}] [expr {$ring_bottom-0.6}] [expr {$ring_x+0.6}] [expr {$switch_y+2.7}]

# LOCAL BIAS
# Mn1 and Mn2 in one row of W 5 L 2 fingers in drain-sharing pairs, Mn1's two pairs placed
# symmetrically; gates on top, tracks for vss, nref and vbu below, in a p+ ring. Mref beside it in
# a tongue of the array's n-well, its sources on the ring above.
set mirror_pitch [pitch $mirror_l]
set mirror_y [expr {$ring_bottom - 5.1}]
set mirror_ring_x [expr {($mirror_nf / 2.0) * $mirror_pitch + 1.5}]
set mirror_top [expr {$mirror_y + $mirror_w / 2 + 1.0}]
set mirror_bottom [expr {$mirror_y - $mirror_w / 2 - 2.3}]
place $mirror_cell 0 [expr {$mirror_y+0.155}]
set ref_pair_a [expr {$mirror_nf / 4 - $ref_units / 4}]
foreach {net dy} {vss 3.0 nref 3.5 vbu 4.0} {set mirror_track($net) [expr {$mirror_y - $dy}]}
set nref_left ""
for {set j 0} {$j <= $mirror_nf} {incr j} {
    set xs [expr {($j - $mirror_nf / 2.0) * $mirror_pitch}]
    set pair [expr {($j - 1) / 2}]
    if {$j % 2 == 0} {
        set net vss
    } elseif {($pair >= $ref_pair_a && $pair < $ref_pair_a + $ref_units / 4) || \
              ($mirror_nf / 2 - 1 - $pair >= $ref_pair_a && $mirror_nf / 2 - 1 - $pair < $ref_pair_a + $ref_units / 4)} {
        set net nref
        if {$nref_left eq ""} {set nref_left $xs}
    } else {
        set net vbu
        set vbu_right $xs
    }
    rect m1 [expr {$xs-0.115}] $mirror_track($net) [expr {$xs+0.115}] [expr {$mirror_y-$mirror_w/2+0.1}]
    via1 $xs $mirror_track($net)
}
set gates [expr {($mirror_nf - 1) / 2.0 * $mirror_pitch + $mirror_l / 2 - 0.02}]
set stub_x [expr {$mirror_nf / 2.0 * $mirror_pitch + 0.8}]
rect m1 -$gates [expr {$mirror_y+$mirror_w/2+0.16}] [expr {$stub_x+0.15}] [expr {$mirror_y+$mirror_w/2+0.39}]
rect m1 [expr {$stub_x-0.15}] $mirror_track(nref) [expr {$stub_x+0.15}] [expr {$mirror_y+$mirror_w/2+0.39}]
via1 $stub_x $mirror_track(nref)
strap m2 0.3 -$mirror_ring_x $mirror_track(vss) $mirror_ring_x $mirror_track(vss)
foreach side {-1 1} {via1 [expr {$side*$mirror_ring_x}] $mirror_track(vss)}
strap m2 0.3 $nref_left $mirror_track(nref) $stub_x $mirror_track(nref)
strap m2 0.3 -[collector 9] $mirror_track(vbu) $vbu_right $mirror_track(vbu)
foreach k {8 9} {
    strap m3 0.4 -[collector $k] $mirror_track(vbu) -[collector $k] [expr {$k == 8 ? ($rows-1)*$py+$track_vbu : $rows*$py+$track_ld}]
    via2 -[collector $k] $mirror_track(vbu)
}
ring psd psc -$mirror_ring_x $mirror_bottom $mirror_ring_x $mirror_top

set ref_pitch [pitch $ref_l]
set ref_x [expr {$mirror_ring_x + 12.0}]
set ref_y [expr {$ring_bottom - 3.0}]
place $ref_cell $ref_x [expr {$ref_y-0.18}]
for {set j 0} {$j <= $ref_units} {incr j} {
    set xs [expr {$ref_x + ($j - $ref_units / 2.0) * $ref_pitch}]
    if {$j % 2 == 0} {
        rect m1 [expr {$xs-0.115}] [expr {$ref_y+$ref_w/2-0.1}] [expr {$xs+0.115}] $ring_bottom
    } else {
        via1 $xs $ref_y
    }
}
strap m2 0.3 $stub_x $ref_y [expr {$ref_x+($ref_units/2.0-1)*$ref_pitch}] $ref_y
via1 $stub_x $ref_y
set gates [expr {($ref_units - 1) / 2.0 * $ref_pitch + $ref_l / 2 - 0.02}]
set ref_bar [expr {$ref_y - $ref_w / 2 - ($pad_in + $pad_out) / 2}]
rect m1 [expr {$ref_x-$gates}] [expr {$ref_bar-0.115}] [expr {$ref_x+$gates}] [expr {$ref_bar+0.115}]
stack12 $ref_x $ref_bar
set bottom_y [expr {$mirror_bottom - 1.5}]
strap m3 0.4 $ref_x $ref_bar $ref_x $bottom_y
rect nwell [expr {$ref_x-4}] [expr {$ref_y-$ref_w/2-1.2}] [expr {$ref_x+4}] $ring_bottom

# SUPPLY RISERS
# vdd from the array's ring up to the inverters' tap line; vss from the mirror's ring up the far
# left to theirs.
set vdd_x [expr {-$ring_x + 2.4}]
rect m1 $vdd_x [expr {$vdd_y-0.115}] -$inverter_x [expr {$vdd_y+0.115}]
stack12 $vdd_x $ring_top
stack12 $vdd_x $vdd_y
strap m3 1.0 $vdd_x $ring_top $vdd_x $vdd_y
set vss_x [expr {-[collector 9] - 1.9}]
rect m1 $vss_x [expr {$vss_y-0.115}] -$inverter_x [expr {$vss_y+0.115}]
rect m1 $vss_x [expr {$mirror_bottom-0.115}] -$mirror_ring_x [expr {$mirror_bottom+0.115}]
stack12 $vss_x $vss_y
stack12 $vss_x $mirror_bottom
strap m3 1.0 $vss_x $mirror_bottom $vss_x $vss_y

# PORTS
proc pin {name layer x y} {
    at $layer $x $y 0.15 0.15
    label $name c $layer
    port make
}
foreach side {-1 1} name {outp outn} {
    rect m3 [expr {$side*$riser_x-0.9}] [expr {$switch_y-0.5}] [expr {$side*$riser_x+0.9}] $top_y
    pin $name m3 [expr {$side*$riser_x}] [expr {$top_y-0.3}]
}
for {set k 0} {$k < 8} {incr k} {pin t$k m3 $t_x($k) [expr {$top_y-0.3}]}
pin vdd m3 $vdd_x [expr {$vdd_y-1.0}]
pin vss m3 $vss_x [expr {$vss_y-1.0}]
pin vbp_ref m3 $ref_x [expr {$bottom_y+0.3}]

# OUTPUT
cd $out_dir
cellname delete (UNNAMED)
writeall force
gds write th_dac.gds
quit -noprompt
