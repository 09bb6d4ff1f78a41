# SIZES
# Total W, L and fingers as in xschem/th_inbuf.sch; each row adds its dummy fingers or strips.
set cg_w 4.0;    set cg_l 0.35;  set cg_nf 20     ;# fingers in each of the pair's four wells
set feed_w 12.0; set feed_l 0.35; set feed_nf 40  ;# fingers in each half of the feed row
set hdr_w 20.0;  set hdr_l 0.18; set hdr_nf 50    ;# fingers in each half of the header
set hdrr_w 12.5; set hdrr_nf 2
set sw_wf 10;    set sw_nf 4                       ;# R_pu switches, fingers of 10 um
set rt_l 7.45;   set rt_w 1.0                       ;# R_t strip, also the replica's two strips
set rl_l 0.82;   set rl_w 8.0
set rpu_l 2.46;  set rpu_w 1.0
set rh_l 20;     set rh_w 0.35;  set rhu_n 6; set rhd_n 19   ;# holder: 120 and 380 um in 20 um strips

set out_dir [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out_dir
file delete {*}[glob -nocomplain $out_dir/th_inbuf*.mag]
file delete {*}[glob -nocomplain $out_dir/sky130_fd_pr__*.mag]

# DRAWING PROCEDURES
proc grid {v} {return [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]]um [grid [expr {min($y1,$y2)}]]um \
        [grid [expr {max($x1,$x2)}]]um [grid [expr {max($y1,$y2)}]]um
    paint $layer
}

# Vias of any size: Magic fills the box with cuts. Metal 0.06 past the box on every side.
proc via {layer x1 y1 x2 y2} {
    set below [dict get {via1 m1 via2 m2 via3 m3} $layer]
    set above [dict get {via1 m2 via2 m3 via3 m4} $layer]
    set e [dict get {via1 0.06 via2 0.09 via3 0.09} $layer]
    rect $below [expr {min($x1,$x2)-$e}] [expr {min($y1,$y2)-$e}] [expr {max($x1,$x2)+$e}] [expr {max($y1,$y2)+$e}]
    rect $above [expr {min($x1,$x2)-$e}] [expr {min($y1,$y2)-$e}] [expr {max($x1,$x2)+$e}] [expr {max($y1,$y2)+$e}]
    rect $layer $x1 $y1 $x2 $y2
}
# On a 0.23 um strip of m1: the via as wide as the strip allows, m1 0.06 past it along the strip.
proc strip_via1 {x y1 y2} {
    rect m1 [expr {$x-0.13}] [expr {$y1-0.06}] [expr {$x+0.13}] [expr {$y2+0.06}]
    rect m2 [expr {$x-0.16}] [expr {$y1-0.06}] [expr {$x+0.16}] [expr {$y2+0.06}]
    rect via1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
}
# A stack from m1 up to m3 or m4 over one box.
proc stack {x1 y1 x2 y2 top} {
    via via1 $x1 $y1 $x2 $y2
    via via2 $x1 $y1 $x2 $y2
    if {$top eq "m4"} {via via3 $x1 $y1 $x2 $y2}
}

proc place {cell x y {orient 0}} {
    box position [grid $x]um [grid $y]um
    return [getcell $cell $orient child 0 0]
}

# Tap ring on its contact centreline: diffusion and li all round; contacts, m1 and its
# contacts only on the sides named (b t l r), so that m1 may cross the others.
proc ring {diff cont x1 y1 x2 y2 {sides {b t l r}}} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diff [expr {$a-0.145}] [expr {$b-0.145}] [expr {$c+0.145}] [expr {$d+0.145}]
        rect li [expr {$a-0.085}] [expr {$b-0.085}] [expr {$c+0.085}] [expr {$d+0.085}]
    }
    foreach side {b t} y [list $y1 $y2] {
        rect $cont [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
        if {$side ni $sides} continue
        rect mcon [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
        rect m1 [expr {$x1-0.115}] [expr {$y-0.115}] [expr {$x2+0.115}] [expr {$y+0.115}]
    }
    foreach side {l r} x [list $x1 $x2] {
        rect $cont [expr {$x-0.085}] [expr {$y1+0.3}] [expr {$x+0.085}] [expr {$y2-0.3}]
        if {$side ni $sides} continue
        rect mcon [expr {$x-0.085}] [expr {$y1+0.3}] [expr {$x+0.085}] [expr {$y2-0.3}]
        rect m1 [expr {$x-0.115}] [expr {$y1-0.115}] [expr {$x+0.115}] [expr {$y2+0.115}]
    }
}

proc pin {name layer x y} {
    rect $layer [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    label $name c $layer
    port make
}

# Finger pitch of the kit's generator, contacted diffusion between gates.
proc pitch {l} {return [expr {2 * ceil(max($l, 0.185) / 0.01 - 1e-6) * 0.005 + 0.29}]}

# Generator cell and the offset of its diffusion's centre from the cell's origin (a device
# with gate contacts on one side only is not centred on its diffusion).
proc mos {kind w l nf args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind} w $w l $l nf $nf guard 0 {*}$args]
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area [expr {[string match nfet* $kind] ? "ndiff" : "pdiff"}]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    return [list $cell [expr {($y1 + $y2) / 2 * 0.005}]]
}
proc res {w l nx} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w $w l $l nx $nx wmax 0 guard 0]
}

# A device whose diffusion is centred at (x, yc); returns the x of its strips 0..nf.
proc device {dev x yc} {
    lassign $dev cell offset nf p
    place $cell $x [expr {$yc - $offset}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$x + ($k - $nf / 2.0) * $p}]}
    return $xs
}
# Gate pad centres: finger k lies between strips k and k+1.
proc finger_x {xs k} {return [expr {([lindex $xs $k] + [lindex $xs [expr {$k+1}]]) / 2}]}

# DEVICES
set cg_p [pitch $cg_l]
set hdr_p [pitch $hdr_l]
set sw_p [pitch 0.18]
set cg_dev [concat [mos pfet_01v8_lvt $cg_w $cg_l [expr {$cg_nf + 2}] topc 0 botc 1 viadrn +40] [expr {$cg_nf + 2}] $cg_p]
set cgrep_dev [concat [mos pfet_01v8_lvt $cg_w $cg_l 3 topc 0 botc 1] 3 $cg_p]
set feed_dev [concat [mos pfet_01v8_lvt $feed_w $feed_l [expr {$feed_nf + 2}] topc 1 botc 0 viadrn +40] [expr {$feed_nf + 2}] $cg_p]
set feedrep_dev [concat [mos pfet_01v8_lvt $feed_w $feed_l 3 topc 1 botc 0] 3 $cg_p]
set hdr_dev [concat [mos pfet_01v8 $hdr_w $hdr_l $hdr_nf] $hdr_nf $hdr_p]
set hdrr_dev [concat [mos pfet_01v8 $hdrr_w $hdr_l $hdrr_nf] $hdrr_nf $hdr_p]
set sw_dev [concat [mos pfet_01v8 $sw_wf 0.18 $sw_nf] $sw_nf $sw_p]
set voff_dev [concat [mos pfet_01v8 1 0.15 1] 1 [pitch 0.15]]
set pdp_dev [concat [mos pfet_01v8 0.84 0.15 1] 1 [pitch 0.15]]
set pdn_dev [concat [mos nfet_01v8 0.42 0.15 1] 1 [pitch 0.15]]

# R_t and the replica: dummy, 20 strips, the replica's two, 20 strips, dummy.
set rt_n 44
set rt_pitch [expr {$rt_w + 0.48}]
set rt_cell [res $rt_w $rt_l $rt_n]
set rl_pitch [expr {$rl_w + 0.48}]
set rl_cell [res $rl_w $rl_l 4]
set rpu_pitch [expr {$rpu_w + 0.48}]
set rpu_cell [res $rpu_w $rpu_l 4]
set rh_pitch [expr {$rh_w + 0.48}]
set rh_cell [res $rh_w $rh_l [expr {$rhu_n + $rhd_n}]]
# End contacts of a strip of drawn length l: the generator draws l - 0.16 of resistor, then
# 2.16 um of contact; the m1 on it runs from 0.025 to 2.13 past the body.
proc res_end {l} {return [expr {($l - 0.16) / 2}]}

load th_inbuf
select top cell

# COMMON-GATE ROW
# Wells A B R B A (A = Mcgp, B = Mcgn, R = Mrep), each tied to its own source by its ring.
# Two dummy fingers per well, gate on the source. Sources leave upwards on m1 straps to the
# pin tracks (every other source strip; the rest join them on a bar at the ring), drains on m2
# downwards to tp and tn, gates on a bar at the bottom to ibcg.
set well_ring_x [expr {($cg_nf + 2) * $cg_p / 2 + 0.145 + 0.62}]
set rep_ring_x [expr {3 * $cg_p / 2 + 0.145 + 0.62}]
set well_gap 2.4
set b_x [expr {$rep_ring_x + $well_gap + $well_ring_x}]
set a_x [expr {$b_x + 2 * $well_ring_x + $well_gap}]
set cg_wells [list [expr {-$a_x}] inp tp [expr {-$b_x}] inn tn $b_x inn tn $a_x inp tp]
set ring_top 2.6
set ring_bottom -3.1
set bar_y1 [expr {-$cg_w / 2 - 0.75}]
set bar_y2 [expr {-$cg_w / 2 - 0.16}]

# Pin tracks above the row, m2 under m3: the pair's sources reach the lower two from below
# and R_t the upper two from above, each crossing one track of the other pin on m1. The two
# tracks of a pin are joined on m1 at both ends and in the middle.
set track_h 1.8
set track_y0 3.3
set track_gap 2.0   ;# apart, as each pin's signal is the other's opposite
set track_x [expr {$a_x + $well_ring_x + 1.7}]
set n 0
foreach name {inn_low inp_low inn_high inp_high} {
    set y1 [expr {$track_y0 + $n * ($track_h + $track_gap)}]
    set tracks($name) [list $y1 [expr {$y1 + $track_h}]]
    rect m2 -$track_x $y1 $track_x [expr {$y1 + $track_h}]
    rect m3 -$track_x $y1 $track_x [expr {$y1 + $track_h}]
    rect via2 [expr {-$track_x+0.2}] [expr {$y1+0.2}] [expr {$track_x-0.2}] [expr {$y1+$track_h-0.2}]
    incr n
}
set tracks_top [lindex $tracks(inp_high) 1]
proc track_of {net {level low}} {
    global tracks
    return $tracks(${net}_$level)
}
proc jumper {net x} {
    lassign [track_of $net low] l1 l2
    lassign [track_of $net high] h1 h2
    rect m1 [expr {$x-0.2}] $l1 [expr {$x+0.2}] $h2
    via via1 [expr {$x-0.13}] [expr {$l1+0.15}] [expr {$x+0.13}] [expr {$l2-0.15}]
    via via1 [expr {$x-0.13}] [expr {$h1+0.15}] [expr {$x+0.13}] [expr {$h2-0.15}]
}
foreach side {-1 1} {
    jumper inn [expr {$side * ($track_x - 1.2)}]
    jumper inp [expr {$side * ($track_x - 0.4)}]
}
jumper inp -1.0
jumper inn 0.2

# Bus of ibcg and the tp, tn tracks below the row, on m3.
set ibcg_y1 -4.4;  set ibcg_y2 -3.8
set tp_y1 -5.9;    set tp_y2 -4.9    ;# narrow and apart: the drains are current sources
set tn_y1 -8.9;    set tn_y2 -7.9
rect m3 [expr {-$track_x-2.0}] $ibcg_y1 $track_x $ibcg_y2
rect m3 -$track_x $tp_y1 $track_x $tp_y2
rect m3 -$track_x $tn_y1 $track_x $tn_y2

foreach {x src drn} $cg_wells {
    set xs [device $cg_dev $x 0]
    set nf [expr {$cg_nf + 2}]
    rect nwell [expr {$x-$well_ring_x-0.45}] [expr {$ring_bottom-0.45}] [expr {$x+$well_ring_x+0.45}] [expr {$ring_top+0.45}]
    ring nsd nsc [expr {$x-$well_ring_x}] $ring_bottom [expr {$x+$well_ring_x}] $ring_top
    rect m1 [expr {$x-$well_ring_x}] [expr {$cg_w/2+0.25}] [expr {$x+$well_ring_x}] [expr {$ring_top+0.115}]
    lassign [track_of $src] t1 t2
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [lindex $xs $k]
        if {$k == 0 || $k == $nf} {
            rect m1 [expr {$sx-0.115}] [expr {-$cg_w/2}] [expr {$sx+0.115}] $ring_top
        } elseif {$k % 4 == 3} {
            rect m1 [expr {$sx-0.115}] 0 [expr {$sx+0.115}] $ring_top
        } elseif {$k % 2 == 1} {
            # source strap up to its track, narrow where it crosses the other pin's track
            set cross [lindex $tracks(inn_low) 1]
            rect m1 [expr {$sx-0.25}] [expr {$cg_w/2}] [expr {$sx+0.25}] [expr {$track_y0-0.3}]
            rect m1 [expr {$sx-0.15}] [expr {$track_y0-0.4}] [expr {$sx+0.15}] $t2
            rect m1 [expr {$sx-0.25}] [expr {$src eq "inp" ? $cross+0.3 : $t1}] [expr {$sx+0.25}] $t2
            rect m1 [expr {$sx-0.115}] 0 [expr {$sx+0.115}] [expr {$cg_w/2}]
            via via1 [expr {$sx-0.13}] [expr {$t1+0.1}] [expr {$sx+0.13}] [expr {$t2-0.1}]
        } else {
            strip_via1 $sx -1.7 -0.35
        }
    }
    # drain plate and its drop to tp or tn
    rect m2 [expr {[lindex $xs 2]-0.16}] -1.85 [expr {[lindex $xs [expr {$nf-2}]]+0.16}] -0.2
    lassign [expr {$drn eq "tp" ? [list $tp_y1 $tp_y2] : [list $tn_y1 $tn_y2]}] d1 d2
    rect m2 [expr {$x-1.0}] $d1 [expr {$x+1.0}] -0.2
    rect via2 [expr {$x-0.8}] [expr {$d1+0.15}] [expr {$x+0.8}] [expr {$d2-0.15}]
    # gate bar over the active fingers; dummy gates down to the ring
    set g1 [expr {[finger_x $xs 1] - 0.155}]
    set g2 [expr {[finger_x $xs [expr {$nf-2}]] + 0.155}]
    rect m1 $g1 $bar_y1 $g2 $bar_y2
    foreach k [list 0 [expr {$nf-1}]] {
        set gx [finger_x $xs $k]
        rect m1 [expr {$gx-0.155}] $ring_bottom [expr {$gx+0.155}] [expr {-$cg_w/2-0.205}]
    }
    foreach gx [list [expr {$g1+0.3}] [expr {$g2-0.3}]] {
        via via1 [expr {$gx-0.13}] [expr {$bar_y1+0.16}] [expr {$gx+0.13}] [expr {$bar_y2-0.16}]
        rect m2 [expr {$gx-0.19}] $ibcg_y1 [expr {$gx+0.19}] [expr {$bar_y2-0.1}]
        via via2 [expr {$gx-0.14}] [expr {$ibcg_y1+0.16}] [expr {$gx+0.14}] [expr {$ibcg_y2-0.16}]
    }
}

# Replica well: strips vrep vrep ibcg ibcg; the dummy beside vrep has its gate on vrep, the
# one beside ibcg joins the replica's gate.
set xs [device $cgrep_dev 0 0]
rect nwell [expr {-$rep_ring_x-0.45}] [expr {$ring_bottom-0.45}] [expr {$rep_ring_x+0.45}] [expr {$ring_top+0.45}]
ring nsd nsc -$rep_ring_x $ring_bottom $rep_ring_x $ring_top
foreach k {0 1} {
    set sx [lindex $xs $k]
    rect m1 [expr {$sx-0.115}] 0 [expr {$sx+0.115}] $ring_top
}
foreach k {2 3} {strip_via1 [lindex $xs $k] -1.7 -0.35}
rect m2 [expr {[lindex $xs 2]-0.16}] -1.85 [expr {[lindex $xs 3]+0.16}] -0.2
set gx [finger_x $xs 0]
rect m1 [expr {$gx-0.155}] $ring_bottom [expr {$gx+0.155}] [expr {-$cg_w/2-0.205}]
set g1 [expr {[finger_x $xs 1] - 0.155}]
set g2 [expr {[finger_x $xs 2] + 0.155}]
rect m1 $g1 $bar_y1 $g2 $bar_y2
set gx [finger_x $xs 2]
via via1 [expr {$gx-0.13}] [expr {$bar_y1+0.16}] [expr {$gx+0.13}] [expr {$bar_y2-0.16}]
rect m2 [expr {$gx-0.19}] $ibcg_y1 [expr {[lindex $xs 3]+0.16}] -0.2
via via2 [expr {$gx-0.14}] [expr {$ibcg_y1+0.16}] [expr {$gx+0.14}] [expr {$ibcg_y2-0.16}]
# vrep leaves the replica ring upwards across the pin tracks, on m1.
set vrep_x $rt_pitch

# R_t ARRAY
# Strips: dummy, (A B B A) x 5, Rrep1, Rrep2, (A B B A) x 5, dummy (A = R_tp on inp, B = R_tn on
# inn). Bottoms go down to the pin tracks on m1, tops up to vt_low on m1; the replica's two
# strips join at the bottom, and their tops go up to the feed replica (vtr, vrep).
set rt_he [res_end $rt_l]
set rt_yc [expr {$tracks_top + 0.5 + $rt_he + 2.13}]
set rt_bottom_m1 [expr {$rt_yc - $rt_he - 2.13}]
set rt_top_m1 [expr {$rt_yc + $rt_he + 2.13}]
set vt_low_y1 [expr {$rt_top_m1 + 0.5}]
set vt_low_y2 [expr {$vt_low_y1 + 1.5}]
place $rt_cell 0 $rt_yc
set rt_x0 [expr {-($rt_n - 1) / 2.0 * $rt_pitch}]
rect m2 [expr {$rt_x0-0.6}] $vt_low_y1 [expr {-$rt_x0+0.6}] $vt_low_y2
# m1 over vt_low too, but for a gap where the replica's nets cross it
rect m1 [expr {$rt_x0-0.6}] $vt_low_y1 -1.55 $vt_low_y2
rect m1 1.75 $vt_low_y1 [expr {-$rt_x0+0.6}] $vt_low_y2
# Strips of one pin side by side (A A, B B) join at the bottom and go down together: the
# B pairs cross inp's track once each, on a narrow strap.
proc rt_down {net x1 x2} {
    global rt_bottom_m1 tracks_top
    set xm [expr {($x1 + $x2) / 2}]
    rect m1 [expr {$x1-0.45}] $rt_bottom_m1 [expr {$x2+0.45}] [expr {$rt_bottom_m1+0.5}]
    lassign [track_of $net high] t1 t2
    if {$net eq "inp"} {
        rect m1 [expr {$xm-0.45}] $t1 [expr {$xm+0.45}] [expr {$rt_bottom_m1+0.5}]
    } else {
        rect m1 [expr {$xm-0.45}] $t1 [expr {$xm+0.45}] $t2
        rect m1 [expr {$xm-0.15}] $t2 [expr {$xm+0.15}] [expr {$rt_bottom_m1+0.5}]
        rect m1 [expr {$xm-0.45}] [expr {$tracks_top+0.3}] [expr {$xm+0.45}] [expr {$rt_bottom_m1+0.5}]
    }
    via via1 [expr {$xm-0.39}] [expr {$t1+0.1}] [expr {$xm+0.39}] [expr {$t2-0.1}]
}
for {set i 0} {$i < $rt_n} {incr i} {
    set x [expr {$rt_x0 + $i * $rt_pitch}]
    set half [expr {$rt_w / 2 - 0.05}]
    if {$i == 0 || $i == $rt_n - 1} {
        rect m1 [expr {$x-$half}] $rt_bottom_m1 [expr {$x+$half}] $vt_low_y2
        via via1 [expr {$x-$half+0.06}] [expr {$vt_low_y1+0.1}] [expr {$x+$half-0.06}] [expr {$vt_low_y2-0.1}]
        continue
    }
    if {$i == 21 || $i == 22} continue
    rect m1 [expr {$x-$half}] [expr {$rt_top_m1-0.5}] [expr {$x+$half}] $vt_low_y2
    via via1 [expr {$x-$half+0.06}] [expr {$vt_low_y1+0.1}] [expr {$x+$half-0.06}] [expr {$vt_low_y2-0.1}]
    set j [expr {$i < 21 ? $i - 1 : $i - 23}]
    set net [lindex {inp inn inn inp} [expr {$j % 4}]]
    if {$j == 0 || $j == 19} {
        rt_down $net $x $x
    } elseif {$j % 2 == 1} {
        rt_down $net $x [expr {$x + $rt_pitch}]
    }
}
set rep1_x [expr {$rt_x0 + 21 * $rt_pitch}]
set rep2_x [expr {$rt_x0 + 22 * $rt_pitch}]
rect m1 [expr {$rep1_x-0.45}] $rt_bottom_m1 [expr {$rep2_x+0.45}] [expr {$rt_bottom_m1+0.5}]
# vrep from the common-gate replica to Rrep2's top, in the gap beside Rrep2
rect m1 [expr {$vrep_x-0.1}] $ring_top [expr {$vrep_x+0.1}] [expr {$rt_top_m1+0.4}]
rect m1 [expr {$rep2_x-0.45}] [expr {$rt_top_m1-0.5}] [expr {$vrep_x+0.1}] [expr {$rt_top_m1+0.4}]

# FEED ROW AND HEADER
# One n-well on vdd, its ring open at the bottom in m1 so that strips can pass down. Feed row:
# two halves of 40 fingers with a dummy at each end, drains A B B A by pairs of fingers, the
# replica (dummy, Mcsrep, dummy) between them. Sources: up to the vt band (m2 under m3) and
# down to vt_low on m1. Drains: m2 tracks over the lower fingers, m4 risers to the pin tracks.
set nw_bottom [expr {$vt_low_y2 + 0.7}]
set feed_yc [expr {$nw_bottom + 0.6 + $feed_w / 2}]
set feed_top [expr {$feed_yc + $feed_w / 2}]
set feed_bottom [expr {$feed_yc - $feed_w / 2}]
set feed_nfd [expr {$feed_nf + 2}]
set feed_half_x [expr {$feed_nfd * $cg_p / 2 + 0.145}]
set frep_half_x [expr {3 * $cg_p / 2 + 0.145}]
set feed_xc [expr {$frep_half_x + 0.8 + $feed_half_x}]
set fdn_y1 [expr {$feed_bottom + 0.4}];  set fdn_y2 [expr {$feed_bottom + 1.6}]  ;# inn
set fdp_y1 [expr {$feed_bottom + 3.0}];  set fdp_y2 [expr {$feed_bottom + 4.2}]  ;# inp
set fvt_y1 [expr {$feed_yc + 0.8}];      set fvt_y2 [expr {$feed_top - 0.4}]
set pad_top [expr {$feed_top + 0.435}]
set vrep_bar_y1 [expr {$pad_top + 0.165}]
set vrep_bar_y2 [expr {$vrep_bar_y1 + 0.4}]

foreach side {-1 1} {
    set xc [expr {$side * $feed_xc}]
    set xs [device $feed_dev $xc $feed_yc]
    set nf $feed_nfd
    # dummy gates to their outer strip
    foreach k [list 0 [expr {$nf-1}]] s [list 0 $nf] {
        set gx [finger_x $xs $k]
        set sx [lindex $xs $s]
        rect m1 [expr {$sx-0.115}] $feed_bottom [expr {$sx+0.115}] $pad_top
        rect m1 [expr {min($sx,$gx)-0.115}] [expr {$pad_top-0.23}] [expr {max($sx,$gx)+0.115}] $pad_top
    }
    for {set k 1} {$k < $nf - 1} {incr k} {
        set gx [finger_x $xs $k]
        rect m1 [expr {$gx-0.155}] [expr {$pad_top-0.1}] [expr {$gx+0.155}] $vrep_bar_y2
    }
    rect m1 [expr {[finger_x $xs 1]-0.155}] $vrep_bar_y1 [expr {[finger_x $xs [expr {$nf-2}]]+0.155}] $vrep_bar_y2
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [lindex $xs $k]
        if {$k % 2 == 1 || $k == 0 || $k == $nf} {
            strip_via1 $sx [expr {$fvt_y1+0.1}] [expr {$fvt_y2-0.1}]
            rect m1 [expr {$sx-0.115}] $vt_low_y1 [expr {$sx+0.115}] $feed_bottom
            strip_via1 $sx [expr {$vt_low_y1+0.1}] [expr {$vt_low_y2-0.1}]
        } else {
            set j [expr {$k / 2 - 1}]
            set net [lindex {inp inn inn inp} [expr {$j % 4}]]
            if {$net eq "inp"} {
                strip_via1 $sx [expr {$fdp_y1+0.1}] [expr {$fdp_y2-0.1}]
            } else {
                strip_via1 $sx [expr {$fdn_y1+0.1}] [expr {$fdn_y2-0.1}]
            }
        }
    }
    set x1 [expr {[lindex $xs 0]-0.16}]
    set x2 [expr {[lindex $xs $nf]+0.16}]
    rect m2 $x1 $fvt_y1 $x2 $fvt_y2
    rect m2 [expr {[lindex $xs 2]-0.16}] $fdn_y1 [expr {[lindex $xs [expr {$nf-2}]]+0.16}] $fdn_y2
    rect m2 [expr {[lindex $xs 2]-0.16}] $fdp_y1 [expr {[lindex $xs [expr {$nf-2}]]+0.16}] $fdp_y2
    # risers: two for each net on each half, m4 down over R_t to the pin tracks
    foreach rx {-7.5 4.5} net {inp inn} ry [list [list $fdp_y1 $fdp_y2] [list $fdn_y1 $fdn_y2]] {
        foreach dx {0 3} {
            set x [expr {$xc + $side * ($rx + $dx)}]
            lassign $ry r1 r2
            via via2 [expr {$x-0.4}] [expr {$r1+0.15}] [expr {$x+0.4}] [expr {$r2-0.15}]
            via via3 [expr {$x-0.4}] [expr {$r1+0.15}] [expr {$x+0.4}] [expr {$r2-0.15}]
            lassign [track_of $net high] t1 t2
            rect m4 [expr {$x-0.5}] $t1 [expr {$x+0.5}] $r2
            via via3 [expr {$x-0.4}] [expr {$t1+0.2}] [expr {$x+0.4}] [expr {$t2-0.2}]
        }
    }
}

# Feed replica: strips vtr vtr vrep vrep. Its vtr strip goes down to Rrep1's top, its vrep strip
# to Rrep2's top; both cross vt_low without a via.
set xs [device $feedrep_dev 0 $feed_yc]
foreach k {0 2} s {0 3} {
    set gx [finger_x $xs $k]
    set sx [lindex $xs $s]
    rect m1 [expr {$sx-0.115}] $feed_top [expr {$sx+0.115}] $pad_top
    rect m1 [expr {min($sx,$gx)-0.115}] [expr {$pad_top-0.23}] [expr {max($sx,$gx)+0.115}] $pad_top
}
foreach k {1 2} {
    set gx [finger_x $xs $k]
    rect m1 [expr {$gx-0.155}] [expr {$pad_top-0.1}] [expr {$gx+0.155}] $vrep_bar_y2
}
# the dummy beside vrep: its outer strip joins the replica's drain under the diffusion
rect m1 [expr {[lindex $xs 3]-0.115}] [expr {$feed_bottom-0.45}] [expr {[lindex $xs 3]+0.115}] $feed_bottom
rect m1 [expr {[lindex $xs 2]-0.115}] [expr {$feed_bottom-0.45}] [expr {[lindex $xs 3]+0.115}] [expr {$feed_bottom-0.2}]
foreach s {1 2} to [list $rep1_x $rep2_x] {
    set sx [lindex $xs $s]
    rect m1 [expr {$sx-0.115}] [expr {$rt_top_m1-0.5}] [expr {$sx+0.115}] $feed_bottom
    rect m1 [expr {min($sx,$to)-0.115}] [expr {$rt_top_m1-0.5}] [expr {max($sx,$to)+0.115}] [expr {$rt_top_m1}]
}
foreach s {0 1} {strip_via1 [lindex $xs $s] [expr {$fvt_y1+0.1}] [expr {$fvt_y2-0.1}]}
set vtr_x [expr {[lindex $xs 1]}]
rect m2 [expr {[lindex $xs 0]-0.16}] $fvt_y1 [expr {[lindex $xs 1]+0.16}] $fvt_y2
# The vrep bar runs the width of the row over the pads: the dummies' pads stay below it.
rect m1 [expr {-$feed_xc-$feed_half_x+0.6}] $vrep_bar_y1 [expr {$feed_xc+$feed_half_x-0.6}] $vrep_bar_y2

# Header: two halves of 50 fingers of 20 um, the replica header (two fingers) between them.
# At this pitch the kit puts the gate contacts alternately top and bottom: a pd bar on each
# side, joined at the ends. Sources on an m2 plate over the upper fingers up to the vdd bus,
# drains on m2 over the lower fingers into the vt band. Tap columns beside the replica header
# keep every diffusion within 15 um of a tap.
set hdr_bottom [expr {$vrep_bar_y2 + 0.3 + 0.45}]
set hdr_yc [expr {$hdr_bottom + $hdr_w / 2}]
set hdr_top [expr {$hdr_bottom + $hdr_w}]
set hdr_half_x [expr {$hdr_nf * $hdr_p / 2 + 0.145}]
set hdrr_half_x [expr {$hdrr_nf * $hdr_p / 2 + 0.145}]
set tap_col_x [expr {$hdrr_half_x + 0.8}]
set hdr_xc [expr {$tap_col_x + 0.8 + $hdr_half_x}]
set nw_top [expr {$hdr_top + 1.0}]
set hdt_y1 [expr {$hdr_bottom + 0.5}]
set hdt_y2 [expr {$hdr_bottom + 7.5}]
set hds_y1 [expr {$hdr_yc + 1.0}]
set hds_y2 [expr {$hdr_top - 0.5}]
set pd_bar_y1 [expr {$hdr_bottom - 0.45}]
set pd_bar_y2 [expr {$hdr_bottom - 0.16}]
set pd_top_y1 [expr {$hdr_top + 0.16}]
set pd_top_y2 [expr {$hdr_top + 0.45}]
foreach side {-1 1} {
    set xc [expr {$side * $hdr_xc}]
    set xs [device $hdr_dev $xc $hdr_yc]
    for {set k 0} {$k <= $hdr_nf} {incr k} {
        set sx [lindex $xs $k]
        if {$k % 2 == 0} {
            strip_via1 $sx [expr {$hds_y1+0.1}] [expr {$hds_y2-0.1}]
        } else {
            strip_via1 $sx [expr {$hdt_y1+0.1}] [expr {$hdt_y2-0.1}]
        }
    }
    rect m2 [expr {[lindex $xs 0]-0.16}] $hds_y1 [expr {[lindex $xs $hdr_nf]+0.16}] [expr {$nw_top+0.5}]
    rect m2 [expr {[lindex $xs 1]-0.16}] $hdt_y1 [expr {[lindex $xs [expr {$hdr_nf-1}]]+0.16}] $hdt_y2
    # the two pd bars, across both halves, and their join at each outer end
    set x1 [expr {-$hdr_xc - $hdr_half_x + 0.15}]
    set x2 [expr {$hdr_xc + $hdr_half_x - 0.15}]
    rect m1 $x1 $pd_bar_y1 $x2 $pd_bar_y2
    rect m1 $x1 $pd_top_y1 $x2 $pd_top_y2
    set xo [expr {$xc + $side * ($hdr_half_x + 0.35)}]
    rect m1 [expr {$xo-0.15}] $pd_bar_y1 [expr {$xo+0.15}] $pd_top_y2
    rect m1 [expr {min($xo,$xc+$side*($hdr_half_x-0.15))-0.15}] $pd_bar_y1 [expr {max($xo,$xc+$side*($hdr_half_x-0.15))+0.15}] $pd_bar_y2
    rect m1 [expr {min($xo,$xc+$side*($hdr_half_x-0.15))-0.15}] $pd_top_y1 [expr {max($xo,$xc+$side*($hdr_half_x-0.15))+0.15}] $pd_top_y2
    # tap column between this half and the replica header
    set tx [expr {$side * $tap_col_x}]
    rect nsd [expr {$tx-0.145}] [expr {$hdr_bottom+0.3}] [expr {$tx+0.145}] [expr {$hdr_top-0.3}]
    rect li [expr {$tx-0.085}] [expr {$hdr_bottom+0.3}] [expr {$tx+0.085}] [expr {$hdr_top-0.3}]
    rect nsc [expr {$tx-0.085}] [expr {$hdr_bottom+0.5}] [expr {$tx+0.085}] [expr {$hdr_top-0.5}]
    rect mcon [expr {$tx-0.085}] [expr {$hds_y1}] [expr {$tx+0.085}] [expr {$hdr_top-0.5}]
    rect m1 [expr {$tx-0.145}] [expr {$hds_y1-0.06}] [expr {$tx+0.145}] [expr {$hdr_top-0.44}]
    via via1 [expr {$tx-0.13}] [expr {$hds_y1+0.1}] [expr {$tx+0.13}] [expr {$hdr_top-0.6}]
    rect m2 $tx $hds_y1 [expr {$xc - $side * ($hdr_half_x - 0.2)}] $hds_y2
}
# replica header, centred on the header; its pads reach the bars on m1
set xs [device $hdrr_dev 0 $hdr_yc]
set hdrr_top [expr {$hdr_yc + $hdrr_w / 2}]
set hdrr_bottom [expr {$hdr_yc - $hdrr_w / 2}]
foreach k {0 1} {
    set gx [finger_x $xs $k]
    rect m1 [expr {$gx-0.155}] $pd_bar_y1 [expr {$gx+0.155}] [expr {$hdrr_bottom-0.205}]
    rect m1 [expr {$gx-0.155}] [expr {$hdrr_top+0.205}] [expr {$gx+0.155}] $pd_top_y2
}
foreach k {0 2} {strip_via1 [lindex $xs $k] [expr {$hdr_yc+1.1}] [expr {$hdrr_top-0.4}]}
rect m2 [expr {[lindex $xs 0]-0.16}] [expr {$hdr_yc+1.0}] [expr {[lindex $xs 2]+0.16}] [expr {$nw_top+0.5}]
strip_via1 [lindex $xs 1] [expr {$hdrr_bottom+0.4}] [expr {$hdr_yc-1.1}]
rect m2 [expr {$vtr_x-0.16}] $fvt_y1 [expr {$vtr_x+0.3}] [expr {$hdr_yc-1.0}]
rect m2 [expr {$vtr_x-0.16}] [expr {$hdrr_bottom+0.3}] [expr {[lindex $xs 1]+0.16}] [expr {$hdr_yc-1.0}]

# vt band: m3 over the header's drain plates and the feed's source plates, via2 into both
set band_x [expr {$feed_xc + $feed_half_x}]
rect m3 -$band_x $fvt_y1 $band_x $hdt_y2
foreach side {-1 1} {
    set x1 [expr {$side * ($feed_xc - $feed_half_x + 0.4)}]
    set x2 [expr {$side * ($feed_xc + $feed_half_x - 0.4)}]
    rect via2 $x1 [expr {$fvt_y1+0.15}] $x2 [expr {$fvt_y2-0.15}]
    set x1 [expr {$side * ($hdr_xc - $hdr_half_x + 0.75)}]
    set x2 [expr {$side * ($hdr_xc + $hdr_half_x - 0.75)}]
    rect via2 $x1 [expr {$hdt_y1+0.15}] $x2 [expr {$hdt_y2-0.15}]
}

# The well and its ring: m1 on the top and sides, the top widened into the vdd bus.
set nw_x [expr {$feed_xc + $feed_half_x + 0.6}]
rect nwell [expr {-$nw_x-0.45}] [expr {$nw_bottom-0.45}] [expr {$nw_x+0.45}] [expr {$nw_top+0.45}]
ring nsd nsc -$nw_x $nw_bottom $nw_x $nw_top {t l r}
rect m1 -$nw_x [expr {$nw_top-0.115}] $nw_x [expr {$nw_top+0.5}]
rect m2 -$nw_x [expr {$nw_top-0.115}] $nw_x [expr {$nw_top+0.5}]
rect via1 [expr {-$nw_x+0.2}] [expr {$nw_top-0.05}] [expr {$nw_x-0.2}] [expr {$nw_top+0.44}]

# R_pu AND R_L ROWS
# R_pu: dummy, R_pup, R_pun, dummy; tops to the switches (pup, pun), bottoms down to the R_L tops.
# R_L: dummy, R_Lp, R_Ln, dummy; tops are tp and tn, bottoms on vss. Dummies of R_pu hang on
# the R_L top below them, those of R_L on vss. The two rows are 1.6 um apart (their RPM apart).
set rpu_he [res_end $rpu_l]
set rpu_yc [expr {$tn_y1 - 0.5 - $rpu_he - 2.16}]
set rl_he [res_end $rl_l]
set rl_yc [expr {$rpu_yc - $rpu_he - 2.16 - 1.6 - $rl_he - 2.16}]
place $rpu_cell 0 $rpu_yc
place $rl_cell 0 $rl_yc
set rl_top1 [expr {$rl_yc + $rl_he + 0.025}]
set rl_top2 [expr {$rl_yc + $rl_he + 2.13}]
set rl_bot1 [expr {$rl_yc - $rl_he - 2.13}]
set rl_bot2 [expr {$rl_yc - $rl_he - 0.025}]
set rpu_top1 [expr {$rpu_yc + $rpu_he + 0.025}]
set rpu_top2 [expr {$rpu_yc + $rpu_he + 2.13}]
set rpu_bot1 [expr {$rpu_yc - $rpu_he - 2.13}]
for {set i 0} {$i < 4} {incr i} {
    set x [expr {($i - 1.5) * $rpu_pitch}]
    rect m1 [expr {$x-0.45}] [expr {$rl_top1+0.5}] [expr {$x+0.45}] [expr {$rpu_bot1+0.3}]
    if {$i == 0 || $i == 3} {rect m1 [expr {$x-0.45}] $rpu_bot1 [expr {$x+0.45}] $rpu_top2}
}
set ring_y1 [expr {$rl_bot1 - 1.6}]
for {set i 0} {$i < 4} {incr i} {
    set x [expr {($i - 1.5) * $rl_pitch}]
    set half [expr {$rl_w / 2 - 0.02}]
    rect m1 [expr {$x-$half}] $ring_y1 [expr {$x+$half}] [expr {$rl_bot1+0.3}]
    if {$i == 0 || $i == 3} {rect m1 [expr {$x-$half}] $rl_bot1 [expr {$x+$half}] $rl_top2}
}

# tp AND tn
# Each leaves its track on an m4 plate that runs over R_pu and the R_L top to the bottom edge,
# the pin; the two plates are mirror images (tn's also spans tp's track, with no via there).
set out_x1 1.5
set out_x2 7.8
foreach side {-1 1} net {tp tn} {
    set x1 [expr {$side * $out_x1}]
    set x2 [expr {$side * $out_x2}]
    rect m4 $x1 $ring_y1 $x2 $tp_y2
    lassign [expr {$net eq "tp" ? [list $tp_y1 $tp_y2] : [list $tn_y1 $tn_y2]}] t1 t2
    via via3 [expr {$x1+$side*0.2}] [expr {$t1+0.2}] [expr {$x2-$side*0.2}] [expr {$t2-0.2}]
    stack [expr {$x1+$side*0.2}] [expr {$rl_top1+0.2}] [expr {$x2-$side*0.2}] [expr {$rl_top2-0.2}] m4
}

# R_pu SWITCHES
# Mpsp and Mpsn side by side in one well beside R_pu: sources on an m2 plate over the lower
# fingers to the ring, drains on plates over the upper fingers, fed by the pup and pun lines.
set sw_yc [expr {($rpu_top2 + $rl_bot1) / 2}]
set sw_half_x [expr {$sw_nf * $sw_p / 2 + 0.145}]
set sw_x1 [expr {$rl_pitch * 2 + 3.0 + $sw_half_x}]
set sw_x2 [expr {$sw_x1 + 2 * $sw_half_x + 1.2}]
set sw_ring_x1 [expr {$sw_x1 - $sw_half_x - 1.0}]
set sw_ring_x2 [expr {$sw_x2 + $sw_half_x + 1.0}]
set sw_ring_y1 [expr {$sw_yc - $sw_wf / 2.0 - 1.2}]
set sw_ring_y2 [expr {$sw_yc + $sw_wf / 2.0 + 1.0}]
set sw_d1 [expr {$sw_yc + 0.5}]
set sw_d2 [expr {$sw_yc + $sw_wf / 2.0 - 0.4}]
set sw_s1 [expr {$sw_yc - $sw_wf / 2.0 + 0.4}]
set sw_s2 [expr {$sw_yc - 0.5}]
set pup_y1 [expr {$rpu_top1 + 0.2}];  set pup_y2 [expr {$pup_y1 + 0.6}]
set pun_y1 [expr {$pup_y2 + 0.5}];    set pun_y2 [expr {$pun_y1 + 0.6}]
foreach x [list $sw_x1 $sw_x2] net {pup pun} line [list [list $pup_y1 $pup_y2] [list $pun_y1 $pun_y2]] rx {-0.74 0.74} {
    set xs [device $sw_dev $x $sw_yc]
    for {set k 0} {$k <= $sw_nf} {incr k} {
        if {$k % 2 == 0} {
            strip_via1 [lindex $xs $k] [expr {$sw_s1+0.1}] [expr {$sw_s2-0.1}]
        } else {
            strip_via1 [lindex $xs $k] [expr {$sw_d1+0.1}] [expr {$sw_d2-0.1}]
        }
    }
    lassign $line l1 l2
    rect m2 [expr {[lindex $xs 0]-0.16}] $sw_ring_y1 [expr {[lindex $xs $sw_nf]+0.16}] $sw_s2
    rect m2 [expr {[lindex $xs 1]-0.16}] $sw_d1 [expr {[lindex $xs 3]+0.16}] $l2
    rect m2 [expr {$rx-0.3}] $l1 [expr {[lindex $xs 3]+0.16}] $l2
    via via1 [expr {$rx-0.3}] [expr {$l1+0.1}] [expr {$rx+0.3}] [expr {$l2-0.1}]
}
# gate bars over both switches, joined right of Mpsn
set g1 [expr {$sw_x1 - $sw_half_x + 0.15}]
set g2 [expr {$sw_x2 + $sw_half_x + 0.45}]
set b1 [expr {$sw_yc - $sw_wf / 2.0 - 0.45}]
set b2 [expr {$sw_yc + $sw_wf / 2.0 + 0.45}]
rect m1 $g1 $b1 $g2 [expr {$b1+0.29}]
rect m1 $g1 [expr {$b2-0.29}] $g2 $b2
rect m1 [expr {$g2-0.3}] $b1 $g2 $b2
set sw_gate_x [expr {$g2-0.15}]
rect nwell [expr {$sw_ring_x1-0.45}] [expr {$sw_ring_y1-0.45}] [expr {$sw_ring_x2+0.45}] [expr {$sw_ring_y2+0.45}]
ring nsd nsc $sw_ring_x1 $sw_ring_y1 $sw_ring_x2 $sw_ring_y2
rect m2 $sw_ring_x1 [expr {$sw_ring_y1-0.115}] $sw_ring_x2 [expr {$sw_ring_y1+0.3}]
rect m1 $sw_ring_x1 [expr {$sw_ring_y1-0.115}] $sw_ring_x2 [expr {$sw_ring_y1+0.3}]
rect via1 [expr {$sw_ring_x1+0.2}] [expr {$sw_ring_y1-0.06}] [expr {$sw_ring_x2-0.2}] [expr {$sw_ring_y1+0.24}]

# HOLDER
# 25 strips of 20 um in one chain from vdd (right, bottom end) to vss (left, top end); the
# sixth and seventh join at the bottom, vt, under the vt band.
set rh_he [res_end $rh_l]
set rh_n [expr {$rhu_n + $rhd_n}]
set rh_x0 [expr {-$nw_x - 0.45 - 2.0 - $rh_w / 2}]
set rh_xl [expr {$rh_x0 - ($rh_n - 1) * $rh_pitch}]
set rh_yc [expr {$nw_top - $rh_he - 2.16 + 0.3}]
place $rh_cell [expr {($rh_x0 + $rh_xl) / 2}] $rh_yc
set rh_top1 [expr {$rh_yc + $rh_he + 0.025}]
set rh_top2 [expr {$rh_yc + $rh_he + 2.13}]
set rh_bot1 [expr {$rh_yc - $rh_he - 2.13}]
set rh_bot2 [expr {$rh_yc - $rh_he - 0.025}]
for {set j 0} {$j < $rh_n - 1} {incr j} {
    set xa [expr {$rh_x0 - $j * $rh_pitch}]
    set xb [expr {$xa - $rh_pitch}]
    if {$j % 2 == 0} {
        rect m1 [expr {$xb-0.115}] [expr {$rh_top2-0.4}] [expr {$xa+0.115}] $rh_top2
    } else {
        rect m1 [expr {$xb-0.115}] $rh_bot1 [expr {$xa+0.115}] [expr {$rh_bot1+0.4}]
    }
}
# vdd end to the well's ring, vt junction into the band, vss end up to the outer ring
rect m1 [expr {$rh_x0-0.115}] $rh_bot1 [expr {-$nw_x}] [expr {$rh_bot1+0.4}]
set junction_x [expr {$rh_x0 - ($rhu_n - 0.5) * $rh_pitch}]
rect m1 [expr {$junction_x-0.3}] [expr {$rh_bot1-1.0}] [expr {$junction_x+0.3}] [expr {$rh_bot1+0.4}]
via via1 [expr {$junction_x-0.2}] [expr {$rh_bot1-0.9}] [expr {$junction_x+0.2}] [expr {$rh_bot1-0.3}]
via via2 [expr {$junction_x-0.2}] [expr {$rh_bot1-0.9}] [expr {$junction_x+0.2}] [expr {$rh_bot1-0.3}]
rect m3 [expr {$junction_x-0.6}] [expr {$rh_bot1-1.2}] -$band_x [expr {$rh_bot1+0.6}]

# POWER-DOWN LOGIC
# Mvoff and Mpdp in a small well right of the header, Mpdn under Mpdp; one-finger devices
# with gate contacts at both ends, strips 0.22 um either side of the gate.
set pl_x [expr {$nw_x + 0.45 + 1.27 + 0.45 + 2.6 + 0.3}]
set pl_y [expr {$hdr_yc - 4.0}]
set pdn_y [expr {$pl_y - 2.8}]
set pl_ring_x1 [expr {$pl_x - 2.6}]
set pl_ring_x2 [expr {$pl_x + 1.0}]
set pl_ring_y1 [expr {$pl_y - 1.5}]
set pl_ring_y2 [expr {$pl_y + 1.5}]
set voff_x [expr {$pl_x - 1.6}]
device $pdp_dev $pl_x $pl_y
device $voff_dev $voff_x $pl_y
device $pdn_dev $pl_x $pdn_y
foreach x [list $pl_x $voff_x] w {0.84 1.0} {rect m1 [expr {$x-0.145}] [expr {$pl_y+$w/2+0.205}] [expr {$x+0.145}] [expr {$pl_y+$w/2+0.6}]}
rect nwell [expr {$pl_ring_x1-0.45}] [expr {$pl_ring_y1-0.45}] [expr {$pl_ring_x2+0.45}] [expr {$pl_ring_y2+0.45}]
ring nsd nsc $pl_ring_x1 $pl_ring_y1 $pl_ring_x2 $pl_ring_y2 {t l r}
# vdd: Mpdp's right strip to the ring; Mvoff's right strip up to the ring's top on m2
rect m1 [expr {$pl_x+0.22}] [expr {$pl_y-0.1}] $pl_ring_x2 [expr {$pl_y+0.1}]
rect m1 [expr {$voff_x+0.09}] [expr {$pl_y-0.36}] [expr {$voff_x+0.35}] [expr {$pl_y+0.36}]
rect via1 [expr {$voff_x+0.09}] [expr {$pl_y-0.3}] [expr {$voff_x+0.35}] [expr {$pl_y+0.3}]
rect m2 [expr {$voff_x+0.09}] [expr {$pl_y-0.36}] [expr {$voff_x+0.35}] [expr {$pl_ring_y2+0.2}]
rect via1 [expr {$voff_x+0.09}] [expr {$pl_ring_y2-0.13}] [expr {$voff_x+0.35}] [expr {$pl_ring_y2+0.13}]
rect m1 [expr {$voff_x+0.09}] [expr {$pl_ring_y2-0.19}] [expr {$voff_x+0.35}] [expr {$pl_ring_y2+0.19}]
# pdb: left strips of Mpdp and Mpdn on m2, on to Mvoff's lower gate contact
strip_via1 [expr {$pl_x-0.22}] [expr {$pl_y-0.25}] [expr {$pl_y+0.25}]
strip_via1 [expr {$pl_x-0.22}] [expr {$pdn_y-0.13}] [expr {$pdn_y+0.13}]
rect m2 [expr {$pl_x-0.38}] [expr {$pdn_y-0.19}] [expr {$pl_x-0.06}] [expr {$pl_y+0.31}]
rect m1 [expr {$voff_x-0.145}] [expr {$pl_y-1.33}] [expr {$voff_x+0.145}] [expr {$pl_y-0.705}]
via via1 [expr {$voff_x-0.13}] [expr {$pl_y-1.27}] [expr {$voff_x+0.13}] [expr {$pl_y-1.01}]
rect m2 [expr {$voff_x-0.19}] [expr {$pl_y-1.33}] [expr {$pl_x-0.06}] [expr {$pl_y-0.95}]
# pd: Mpdp's lower gate contact down to Mpdn's upper one, Mpdn's lower one to an m2 line that
# runs left to the header's bars and right to the pd strap
rect m1 [expr {$pl_x-0.145}] [expr {$pdn_y+0.37}] [expr {$pl_x+0.145}] [expr {$pl_y-0.625}]
set pd_y [expr {$pdn_y - 1.0}]
rect m1 [expr {$pl_x-0.145}] [expr {$pd_y-0.2}] [expr {$pl_x+0.145}] [expr {$pdn_y-0.37}]
via via1 [expr {$pl_x-0.13}] [expr {$pd_y-0.13}] [expr {$pl_x+0.13}] [expr {$pd_y+0.13}]
set hdr_join_x [expr {$hdr_xc + $hdr_half_x + 0.35}]
via via1 [expr {$hdr_join_x-0.13}] [expr {$pd_y-0.13}] [expr {$hdr_join_x+0.13}] [expr {$pd_y+0.13}]
# vss: Mpdn's right strip to the outer ring on m1
# vrep: Mvoff's left strip down on m3, then m2 to the vrep bar's end
set vrep_m3_x [expr {$voff_x-0.75}]
rect m1 [expr {$voff_x-0.35}] [expr {$pl_y-0.3}] [expr {$voff_x-0.09}] [expr {$pl_y+0.3}]
rect via1 [expr {$voff_x-0.35}] [expr {$pl_y-0.24}] [expr {$voff_x-0.09}] [expr {$pl_y+0.24}]
rect m2 [expr {$vrep_m3_x-0.23}] [expr {$pl_y-0.3}] [expr {$voff_x-0.09}] [expr {$pl_y+0.3}]
via via2 [expr {$vrep_m3_x-0.14}] [expr {$pl_y-0.2}] [expr {$vrep_m3_x+0.14}] [expr {$pl_y+0.2}]
set bar_end [expr {$feed_xc + $feed_half_x - 0.9}]
set vrep_y [expr {($vrep_bar_y1 + $vrep_bar_y2) / 2}]
rect m3 [expr {$vrep_m3_x-0.25}] [expr {$vrep_y-0.3}] [expr {$vrep_m3_x+0.25}] [expr {$pl_y+0.3}]
via via2 [expr {$vrep_m3_x-0.14}] [expr {$vrep_y-0.14}] [expr {$vrep_m3_x+0.14}] [expr {$vrep_y+0.14}]
rect m2 [expr {$bar_end-0.2}] [expr {$vrep_y-0.2}] [expr {$vrep_m3_x+0.2}] [expr {$vrep_y+0.2}]
via via1 [expr {$bar_end-0.13}] [expr {$vrep_y-0.13}] [expr {$bar_end+0.13}] [expr {$vrep_y+0.13}]

# OUTER RING, SUPPLY AND pd STRAPS
set outer_x1 [expr {$rh_xl - $rh_w / 2 - 1.6}]
set outer_x2 [expr {$track_x + 5.0}]
set outer_y1 $ring_y1
set outer_y2 [expr {max($nw_top + 1.6, $rh_top2 + 1.0)}]
ring psd psc $outer_x1 $outer_y1 $outer_x2 $outer_y2
rect m1 $outer_x1 [expr {$outer_y1-0.115}] $outer_x2 [expr {$outer_y1+0.5}]
set vdd_col [expr {$track_x + 1.6}]
set pd_col [expr {$track_x + 3.1}]
rect m3 [expr {$vdd_col-0.4}] [expr {$sw_ring_y1-0.2}] [expr {$vdd_col+0.4}] [expr {$nw_top+0.5}]
rect m3 [expr {$pd_col-0.4}] [expr {$sw_yc-0.3}] [expr {$pd_col+0.4}] [expr {$pd_y+0.3}]
# vdd: the bus, the logic's well and the switches' well
rect m2 $nw_x [expr {$nw_top-0.115}] [expr {$vdd_col+0.4}] [expr {$nw_top+0.5}]
via via2 [expr {$vdd_col-0.25}] [expr {$nw_top-0.05}] [expr {$vdd_col+0.25}] [expr {$nw_top+0.4}]
via via1 [expr {$pl_ring_x2-0.13}] [expr {$pl_y+0.4}] [expr {$pl_ring_x2+0.13}] [expr {$pl_y+1.0}]
rect m2 [expr {$pl_ring_x2-0.2}] [expr {$pl_y+0.34}] [expr {$vdd_col}] [expr {$pl_y+1.06}]
via via2 [expr {$vdd_col-0.25}] [expr {$pl_y+0.4}] [expr {$vdd_col+0.25}] [expr {$pl_y+1.0}]
rect m2 $sw_ring_x2 [expr {$sw_ring_y1-0.115}] [expr {$vdd_col+0.4}] [expr {$sw_ring_y1+0.5}]
via via2 [expr {$vdd_col-0.25}] [expr {$sw_ring_y1-0.05}] [expr {$vdd_col+0.25}] [expr {$sw_ring_y1+0.4}]
# pd: the logic, the header's bars and the switches' gates
rect m2 [expr {$hdr_join_x-0.2}] [expr {$pd_y-0.2}] [expr {$pd_col+0.4}] [expr {$pd_y+0.2}]
via via2 [expr {$pd_col-0.25}] [expr {$pd_y-0.14}] [expr {$pd_col+0.25}] [expr {$pd_y+0.14}]
via via1 [expr {$sw_gate_x-0.13}] [expr {$sw_yc-0.13}] [expr {$sw_gate_x+0.13}] [expr {$sw_yc+0.13}]
rect m2 [expr {$sw_gate_x-0.2}] [expr {$sw_yc-0.2}] [expr {$pd_col+0.4}] [expr {$sw_yc+0.2}]
via via2 [expr {$pd_col-0.25}] [expr {$sw_yc-0.14}] [expr {$pd_col+0.25}] [expr {$sw_yc+0.14}]
# vss: Mpdn and the holder's end
rect m1 [expr {$pl_x+0.22}] [expr {$pdn_y-0.1}] $outer_x2 [expr {$pdn_y+0.1}]
rect m1 [expr {$rh_xl-0.115}] [expr {$rh_top2-0.4}] [expr {$rh_xl+0.115}] $outer_y2

# PINS
pin vdd m2 0 [expr {$nw_top+0.2}]
pin vss m1 0 $outer_y1
pin pd m3 $pd_col [expr {$pd_y}]
pin inp m3 -1.0 [expr {([lindex $tracks(inp_low) 0] + [lindex $tracks(inp_low) 1]) / 2}]
pin inn m3 0.2 [expr {([lindex $tracks(inn_low) 0] + [lindex $tracks(inn_low) 1]) / 2}]
pin tp m4 [expr {-($out_x1 + $out_x2) / 2}] [expr {$outer_y1 + 0.3}]
pin tn m4 [expr {($out_x1 + $out_x2) / 2}] [expr {$outer_y1 + 0.3}]
pin ibcg m3 [expr {-$track_x-1.7}] [expr {($ibcg_y1 + $ibcg_y2) / 2}]

# OUTPUT
cd $out_dir
cellname delete (UNNAMED)
writeall force
gds write th_inbuf.gds
quit -noprompt
