# SIZES
# Total W and nf as in xschem/th_core.sch; the units below divide them.
set switch_w 48;    set switch_nf 12;   set switch_l 0.15
set dummy_w 24;     set dummy_nf 6
set hold_w 12;      set hold_l 10
set follower_w 64;  set follower_nf 16; set follower_l 0.35
set cross_w 48;     set cross_nf 12;    set cross_l 0.35
set cancel_l 2.4   ;# strip length of the feedthrough cancellation, set by extraction
set top_w 208;      set top_nf 52;      set top_l 0.5;  set top_unit_nf 13
set bypass_w 30;    set bypass_l 30;    set bypass_mf 2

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
proc via3 {x y} {at via3 $x $y 0.16 0.16; at m3 $x $y 0.21 0.16; at m4 $x $y 0.165 0.165}
proc mcon {x y} {at mcon $x $y 0.085 0.085; at m1 $x $y 0.115 0.145}
proc stack12 {x y} {via1 $x $y h; via2 $x $y}
proc stack23 {x y} {via2 $x $y; via3 $x $y; at m3 $x $y 0.3 0.25}
# Vias of several cuts on the hold path, where a single cut adds ohms in series with the switch:
# Magic fills the box with as many cuts as fit.
proc via2box {x y hw hh} {at via2 $x $y $hw $hh; at m2 $x $y [expr {$hw+0.09}] [expr {$hh+0.09}]; at m3 $x $y [expr {$hw+0.09}] [expr {$hh+0.09}]}
proc via3box {x y hw hh} {at via3 $x $y $hw $hh; at m3 $x $y [expr {$hw+0.09}] [expr {$hh+0.09}]; at m4 $x $y [expr {$hw+0.09}] [expr {$hh+0.09}]}

# A path of width w from (x1, y1) to (x2, y2), its ends carried past the points by ext.
proc strap {layer w x1 y1 x2 y2 {ext ""}} {
    set h [expr {$w / 2.0}]
    if {$ext eq ""} {set ext $h}
    set ex [expr {$x1 == $x2 ? $h : $ext}]
    set ey [expr {$y1 == $y2 ? $h : $ext}]
    rect $layer [expr {min($x1,$x2)-$ex}] [expr {min($y1,$y2)-$ey}] [expr {max($x1,$x2)+$ex}] [expr {max($y1,$y2)+$ey}]
}

# DEVICES
# Finger widths go to the 10 nm grid that the generator draws on.
proc finger {w nf} {return [expr {round(100.0 * $w / $nf) / 100.0}]}
set switch_wf [finger $switch_w $switch_nf]
set dummy_wf [finger $dummy_w $dummy_nf]
# Switch and dummy units have two fingers, or one where the count is odd.
set switch_u [expr {$switch_nf % 2 ? 1 : 2}]
set dummy_u [expr {$dummy_nf % 2 ? 1 : 2}]
set switch_cell [device nfet_01v8_lvt $switch_wf $switch_l $switch_u]
set dummy_cell [device nfet_01v8_lvt $dummy_wf $switch_l $dummy_u]
# Odd finger counts split one finger apart between the two halves.
proc halves {nf} {return [list [expr {($nf + 1) / 2}] [expr {$nf / 2}]]}
set follower_wf [finger $follower_w $follower_nf]
set cross_wf [finger $cross_w $cross_nf]
foreach n [halves $follower_nf] {set follower_cell($n) [device pfet_01v8_lvt $follower_wf $follower_l $n topc 0 botc 1]}
foreach n [halves $cross_nf] {set cross_cell($n) [device pfet_01v8_lvt $cross_wf $cross_l $n topc 1 botc 0]}
set top_wf [finger $top_w $top_nf]
set top_cell [device pfet_01v8 $top_wf $top_l $top_unit_nf topc 1 botc 0]

load th_core
select top cell

# HOLD CAPACITORS
# Four MIM units per hold cap, A B B A over B A A B (A = hp), in a ring of vss dummy units.
# The units are painted as the kit's generator draws them but without its own bottom-plate
# contact, so that all bottom plates share one vss sheet. hp and hn run on m4 without
# crossing: each net's tree is the other's turned by 180 degrees.
set unit_w [expr {$hold_w / 2.0}]
set unit_l [expr {$hold_l / 2.0}]
set cap_gap 2.0
set pitch_x [expr {$unit_w + $cap_gap}]
set pitch_y [expr {$unit_l + $cap_gap}]
set plate_x [expr {$unit_w / 2 - 0.195}]
set plate_y [expr {$unit_l / 2 - 0.195}]
set sheet_x [expr {2.5 * $pitch_x + $unit_w / 2 + 1.5}]
set sheet_y [expr {1.5 * $pitch_y + $unit_l / 2 + 1.5}]
rect m3 -$sheet_x -$sheet_y $sheet_x $sheet_y

proc mim {x y} {
    global unit_w unit_l plate_x plate_y
    rect mimcap [expr {$x-$unit_w/2}] [expr {$y-$unit_l/2}] [expr {$x+$unit_w/2}] [expr {$y+$unit_l/2}]
    rect mimcc [expr {$x-$plate_x+0.005}] [expr {$y-$plate_y+0.005}] [expr {$x+$plate_x-0.005}] [expr {$y+$plate_y-0.005}]
    rect m4 [expr {$x-$plate_x}] [expr {$y-$plate_y}] [expr {$x+$plate_x}] [expr {$y+$plate_y}]
}

for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        set x [expr {($c - 2.5) * $pitch_x}]
        set y [expr {($r - 1.5) * $pitch_y}]
        mim $x $y
        if {$r >= 1 && $r <= 2 && $c >= 1 && $c <= 4} continue
        # DUMMY TOP PLATE TO VSS
        if {$r == 0 || $r == 3} {
            set shift [expr {$r == 0 ? -1 : 1}]
            strap m4 0.8 $x [expr {$y + $shift * $plate_y}] $x [expr {$y + $shift * ($unit_l / 2 + 0.9)}]
            via3 $x [expr {$y + $shift * ($unit_l / 2 + 0.9)}]
        } else {
            set shift [expr {$c == 0 ? -1 : 1}]
            strap m4 0.8 [expr {$x + $shift * $plate_x}] $y [expr {$x + $shift * ($unit_w / 2 + 0.9)}] $y
            via3 [expr {$x + $shift * ($unit_w / 2 + 0.9)}] $y
        }
    }
}

# HOLD NODE TREES
set cap_exit [expr {$sheet_y + 0.8}]
foreach turn {1 -1} {
    strap m4 0.8 [expr {-$turn*2*$pitch_x}] [expr {$turn*$pitch_y}] [expr {$turn*1.5*$pitch_x}] [expr {$turn*$pitch_y}]
    foreach c {-1.5 1.5} {
        strap m4 0.8 [expr {$turn*$c*$pitch_x}] [expr {$turn*(0.5*$pitch_y+$plate_y-0.3)}] [expr {$turn*$c*$pitch_x}] [expr {$turn*$pitch_y}] 0
    }
    strap m4 0.8 [expr {-$turn*$pitch_x}] [expr {$turn*$pitch_y}] [expr {-$turn*$pitch_x}] [expr {-$turn*0.4}]
    strap m4 0.5 [expr {-$turn*$pitch_x}] [expr {-$turn*0.4}] [expr {$turn*0.5*$pitch_x}] [expr {-$turn*0.4}]
    foreach c {-0.5 0.5} {
        strap m4 0.8 [expr {$turn*$c*$pitch_x}] [expr {-$turn*0.4}] [expr {$turn*$c*$pitch_x}] [expr {-$turn*(0.5*$pitch_y-$plate_y+0.3)}] 0
    }
    strap m4 0.8 [expr {-$turn*2*$pitch_x}] [expr {$turn*$pitch_y}] [expr {-$turn*2*$pitch_x}] [expr {-$turn*$cap_exit}]
    strap m4 0.8 0 [expr {$turn*$pitch_y}] 0 [expr {$turn*$cap_exit}]
}

# SWITCHES AND DUMMIES
# P and N units in ABBA order, a vss-tied unit at each end of a row, a p+ ring round both rows.
# Switch tracks run hp tn tp hn, so each hold node lies beside the other side's input: that
# coupling opposes the switch's own feedthrough when the input moves in hold.
set unit_pitch 1.7
set nmos_pitch [pitch $switch_l]
set switch_units [expr {2 * $switch_nf / $switch_u}]
set dummy_units [expr {2 * $dummy_nf / $dummy_u}]
set side_x [expr {(max($switch_units, $dummy_units) + 1) / 2.0 * $unit_pitch}]
set nmos_ring_x [expr {$side_x + 1.45}]
set nmos_x [expr {-$pitch_x}]
set nmos_ring_top [expr {-$sheet_y - 1.6}]
set dummy_row [expr {$nmos_ring_top - $dummy_wf / 2 - 1.2}]
set cancel_row [expr {$dummy_row - $dummy_wf / 2 - 1.21 - $cancel_l / 2}]
set switch_row [expr {$cancel_row - $cancel_l / 2 - 1.21 - $switch_wf / 2}]
set nmos_ring_bottom [expr {$switch_row - $switch_wf / 2 - 1.2}]

proc nmos_row {cell u units wf yc pattern tracks {cuts {0}}} {
    global unit_pitch nmos_pitch nmos_x nmos_ring_x
    set first [expr {$nmos_x - ($units - 1) / 2.0 * $unit_pitch}]
    set half [expr {$u * $nmos_pitch / 2}]
    set strips [expr {$u == 2 ? {-1 outer 0 inner 1 outer} : {-0.5 outer 0.5 inner}}]
    for {set i -1} {$i <= $units} {incr i} {
        set x [expr {$first + $i * $unit_pitch}]
        place $cell $x $yc
        if {$i < 0 || $i == $units} {
            rect m1 [expr {$x-$half-0.115}] [expr {$yc+$wf/2}] [expr {$x+$half+0.115}] [expr {$yc+$wf/2+0.39}]
            rect m1 [expr {$x-$half-0.115}] [expr {$yc-$wf/2}] [expr {$x+$half+0.115}] [expr {$yc-$wf/2-0.39}]
            set outer [expr {$i < 0 ? $nmos_x - $nmos_ring_x : $nmos_x + $nmos_ring_x}]
            rect li $outer [expr {$yc-0.1}] [expr {$x + ($i < 0 ? 1 : -1) * ($half + 0.085)}] [expr {$yc+0.1}]
            continue
        }
        set side [lindex $pattern [expr {$i % 4}]]
        foreach {strip net} $strips {
            foreach cut $cuts {via1 [expr {$x + $strip * $nmos_pitch}] [expr {$yc + [dict get $tracks $side$net] + $cut}]}
        }
    }
    set gates [expr {($u - 1) / 2.0 * $nmos_pitch + 0.145}]
    set left [expr {$first - $gates}]
    set right [expr {$first + ($units - 1) * $unit_pitch + $gates}]
    rect m1 $left [expr {$yc+$wf/2+0.16}] $right [expr {$yc+$wf/2+0.45}]
    rect m1 $left [expr {$yc-$wf/2-0.45}] $right [expr {$yc-$wf/2-0.16}]
}

# The switch row's tracks are 0.6 um wide: they carry the hold current along the row.
# Hold tracks outside, input tracks inside, 0.5 um apart as the cancellation row was trimmed for.
set hold_track 1.6
set input_track 0.5
set switch_tracks [list Pinner $hold_track Ninner -$hold_track Pouter -$input_track Nouter $input_track]
set dummy_tracks {Pinner 0.5 Ninner -0.5 Pouter 0.5 Nouter -0.5}
# Two via cuts from each strip to its 0.6 um track.
nmos_row $switch_cell $switch_u $switch_units $switch_wf $switch_row {P N N P} $switch_tracks {-0.16 0.16}
nmos_row $dummy_cell $dummy_u $dummy_units $dummy_wf $dummy_row {P N N P} $dummy_tracks

# FEEDTHROUGH CANCELLATION
# The switch's source and drain strips couple each hold node to its own input, and the off
# switch passes a step of the line to the held value through them. A row of the same strips,
# with no diffusion or gate, couples each hold node to the other input by as much: a unit above
# each switch unit, its inner strip on that unit's hold node and its outer strips on the other
# side's input. Both couplings are sidewalls of the same layers at the same spacing, so they
# track each other; cancel_l trims the sum against the extraction.
proc strip_row {units yc length pattern tracks} {
    global unit_pitch nmos_pitch nmos_x
    set first [expr {$nmos_x - ($units - 1) / 2.0 * $unit_pitch}]
    set half [expr {$length / 2.0}]
    for {set i 0} {$i < $units} {incr i} {
        set x [expr {$first + $i * $unit_pitch}]
        set side [lindex $pattern [expr {$i % 4}]]
        foreach {strip net} {-1 outer 0 inner 1 outer} {
            set strip_x [expr {$x + $strip * $nmos_pitch}]
            rect li [expr {$strip_x-0.085}] [expr {$yc-$half-0.08}] [expr {$strip_x+0.085}] [expr {$yc+$half+0.08}]
            rect mcon [expr {$strip_x-0.085}] [expr {$yc-$half}] [expr {$strip_x+0.085}] [expr {$yc+$half}]
            rect m1 [expr {$strip_x-0.115}] [expr {$yc-$half-0.06}] [expr {$strip_x+0.115}] [expr {$yc+$half+0.06}]
            via1 $strip_x [expr {$yc + [dict get $tracks $side$net]}]
        }
    }
}
set cancel_tracks {Pinner 1.05 Pouter 0.35 Ninner -1.05 Nouter -0.35}
strip_row $switch_units $cancel_row $cancel_l {P N N P} $cancel_tracks

# TRACKS
# Risers 1 um wide on metal 3, each joined to its tracks by a via of several cuts.
set riser_hw 0.5
set input_x [expr {$side_x + 1.5}]
foreach {net y hh} [list hp [expr {$switch_row+$hold_track}] 0.3 tn [expr {$switch_row+$input_track}] 0.3 tp [expr {$switch_row-$input_track}] 0.3 hn [expr {$switch_row-$hold_track}] 0.3 \
        hp [expr {$cancel_row+1.05}] 0.15 tn [expr {$cancel_row+0.35}] 0.15 tp [expr {$cancel_row-0.35}] 0.15 hn [expr {$cancel_row-1.05}] 0.15 \
        hp [expr {$dummy_row+0.5}] 0.15 hn [expr {$dummy_row-0.5}] 0.15] {
    set x [dict get [list hp [expr {$nmos_x-$side_x}] hn [expr {$nmos_x+$side_x}] tp [expr {$nmos_x-$input_x}] tn [expr {$nmos_x+$input_x}]] $net]
    rect m2 [expr {$nmos_x-$input_x-$riser_hw}] [expr {$y-$hh}] [expr {$nmos_x+$input_x+$riser_hw}] [expr {$y+$hh}]
    via2box $x $y [expr {$riser_hw-0.09}] [expr {max($hh-0.09, 0.14)}]
}
# The switch row's tracks join their risers over 2.6 to 3 um of metal 3, with a row of cuts: hp and
# hn towards the row, up to the phi riser's spacing; tp and tn outwards, over a stub of the track.
foreach {net y dir pad_l} [list hp [expr {$switch_row+$hold_track}] 1 2.6 hn [expr {$switch_row-$hold_track}] -1 2.6 \
        tp [expr {$switch_row-$input_track}] -1 3.0 tn [expr {$switch_row+$input_track}] 1 3.0] {
    set x [dict get [list hp [expr {$nmos_x-$side_x}] hn [expr {$nmos_x+$side_x}] tp [expr {$nmos_x-$input_x}] tn [expr {$nmos_x+$input_x}]] $net]
    set x2 [expr {$x + $dir * $pad_l}]
    rect m2 $x [expr {$y-0.3}] $x2 [expr {$y+0.3}]
    at via2 [expr {($x+$x2)/2}] $y [expr {$pad_l/2}] 0.21
    rect m3 [expr {min($x,$x2)-0.09}] [expr {$y-0.3}] [expr {max($x,$x2)+0.09}] [expr {$y+0.3}]
}

# PHI
set switch_top [expr {$switch_row + $switch_wf / 2 + 0.305}]
set switch_bottom [expr {$switch_row - $switch_wf / 2 - 0.305}]
set phi_x [expr {$nmos_x - ($switch_units / 2 - 1.5) * $unit_pitch}]
stack12 $phi_x $switch_top
stack12 $phi_x $switch_bottom
rect m3 [expr {$phi_x-0.15}] [expr {$nmos_ring_bottom-2.0}] [expr {$phi_x+0.15}] $switch_top

# PHIB
set phib_x [expr {$nmos_x + ($dummy_units / 2 - 1.5) * $unit_pitch}]
set dummy_top [expr {$dummy_row + $dummy_wf / 2 + 0.305}]
stack12 $phib_x $dummy_top
stack12 $phib_x [expr {$dummy_row - $dummy_wf / 2 - 0.305}]
rect m3 [expr {$phib_x-0.15}] [expr {$dummy_row - $dummy_wf / 2 - 0.305}] [expr {$phib_x+0.15}] $dummy_top
set phib_end [expr {$nmos_x + $nmos_ring_x + 1.5}]
strap m2 0.3 $phib_x $dummy_top $phib_end $dummy_top

# GUARD RING AND RISERS
ring psd psc [expr {$nmos_x-$nmos_ring_x}] $nmos_ring_bottom [expr {$nmos_x+$nmos_ring_x}] $nmos_ring_top

foreach {net x y1 y2} [list \
        tp [expr {$nmos_x-$input_x}] [expr {$nmos_ring_bottom-2.0}] [expr {$cancel_row-0.1}] \
        tn [expr {$nmos_x+$input_x}] [expr {$nmos_ring_bottom-2.0}] [expr {$cancel_row+0.6}] \
        hp [expr {$nmos_x-$side_x}] [expr {$switch_row+$hold_track-0.3}] [expr {$nmos_ring_top+1.0}] \
        hn [expr {$nmos_x+$side_x}] [expr {$switch_row-$hold_track-0.3}] [expr {$nmos_ring_top+1.0}]] {
    rect m3 [expr {$x-$riser_hw}] $y1 [expr {$x+$riser_hw}] $y2
}

# NMOS TO HOLD CAPACITORS
set jog_y [expr {-$sheet_y - 0.95}]
foreach {x_cap x_nmos} [list [expr {-2*$pitch_x}] [expr {$nmos_x-$side_x}] 0 [expr {$nmos_x+$side_x}]] {
    strap m4 0.8 $x_cap $jog_y $x_nmos $jog_y
    rect m3 [expr {$x_nmos-$riser_hw}] $nmos_ring_top [expr {$x_nmos+$riser_hw}] [expr {$jog_y+0.3}]
    # Two rows of via cuts over 3 um towards the capacitors.
    set x_pad [expr {$x_nmos + ($x_cap > $x_nmos ? 1 : -1) * 2.5}]
    via3box [expr {($x_nmos+$x_pad)/2}] $jog_y [expr {abs($x_pad-$x_nmos)/2+$riser_hw-0.09}] 0.36
}
rect m3 [expr {$nmos_x-0.5}] $nmos_ring_top [expr {$nmos_x+0.5}] -$sheet_y
stack12 $nmos_x $nmos_ring_top

# FOLLOWERS
# Four n-wells in ABBA order (outn outp outp outn), each ringed by a tap on its own output.
# A well holds half a follower (upper row) and half of the cross device on the same output
# (lower row); sources and the whole cross device join the ring.
set follower_pitch [pitch $follower_l]
set cross_pitch [pitch $cross_l]
set gate_shift 0.18  ;# a pfet with its gate contacts on one side is off-centre by this
set hn_bus [expr {$sheet_y + 0.8}]
set hp_bus [expr {$hn_bus + 1.2}]
set ring_bottom [expr {$hp_bus + 1.2}]
set cross_dc [expr {$ring_bottom + 0.55 + $cross_wf / 2}]
set follower_dc [expr {$cross_dc + $cross_wf / 2 + $follower_wf / 2 + 1.32}]
set ring_top [expr {$follower_dc + $follower_wf / 2 + 0.55}]
set follower_pad [expr {$follower_dc - $follower_wf / 2 - 0.32}]
set cross_pad [expr {$cross_dc + $cross_wf / 2 + 0.32}]
set ring_x [expr {max([lindex [halves $follower_nf] 0] * $follower_pitch, [lindex [halves $cross_nf] 0] * $cross_pitch) / 2 + 0.75}]
set well_pitch [expr {2 * $ring_x + 2.5}]
set out_bus_p [expr {$ring_top + 1.05}]
set out_bus_n [expr {$out_bus_p + 0.7}]

proc fingers {x centre nf pitch wf pad end tie} {
    for {set k 0} {$k <= $nf} {incr k} {
        set strip_x [expr {$x + ($k - $nf / 2.0) * $pitch}]
        if {$tie eq "all" || $k % 2 == 0} {
            strap m1 0.23 $strip_x [expr {$centre + ($end > $centre ? 1 : -1) * $wf / 2}] $strip_x $end 0.115
        } else {
            via1 $strip_x $centre
        }
    }
    set gates [expr {($nf - 1) / 2.0 * $pitch + 0.155}]
    rect m1 [expr {$x-$gates}] [expr {$pad-0.115}] [expr {$x+$gates}] [expr {$pad+0.115}]
}

foreach i {0 1 2 3} out {outn outp outp outn} gate {hn hp hp hn} cross {hp hn hn hp} {
    set x [expr {($i - 1.5) * $well_pitch}]
    set follower_half [lindex [halves $follower_nf] [expr {$i / 2}]]
    set cross_half [lindex [halves $cross_nf] [expr {$i / 2}]]
    place $follower_cell($follower_half) $x [expr {$follower_dc - $gate_shift}]
    place $cross_cell($cross_half) $x [expr {$cross_dc + $gate_shift}]
    fingers $x $follower_dc $follower_half $follower_pitch $follower_wf $follower_pad $ring_top source
    fingers $x $cross_dc $cross_half $cross_pitch $cross_wf $cross_pad $ring_bottom all
    rect nwell [expr {$x-$ring_x-0.45}] [expr {$ring_bottom-0.45}] [expr {$x+$ring_x+0.45}] [expr {$ring_top+0.45}]
    ring nsd nsc [expr {$x-$ring_x}] $ring_bottom [expr {$x+$ring_x}] $ring_top

    set side [expr {$i % 2 == 0 ? 1 : -1}]
    strap m2 0.3 [expr {$x-$side*$follower_half/2.0*$follower_pitch}] $follower_dc [expr {$x+$side*$well_pitch/2}] $follower_dc
    foreach net [list $gate $cross] pad [list $follower_pad $cross_pad] shift {1.0 -1.0} {
        set bus [expr {$net eq "hp" ? $hp_bus : $hn_bus}]
        via1 [expr {$x+$shift}] $pad h
        strap m2 0.3 [expr {$x+$shift}] $pad [expr {$x+$shift}] $bus
        via2 [expr {$x+$shift}] $bus
    }
    rect m1 [expr {$x-0.13}] $ring_top [expr {$x+0.13}] [expr {$ring_top+0.45}]
    via1 $x [expr {$ring_top+0.45}]
    strap m2 0.3 $x [expr {$ring_top+0.45}] $x [expr {$out eq "outp" ? $out_bus_p : $out_bus_n}]
}
# DRAINS, GATE BUSES AND OUTPUT BUSES
foreach x [list [expr {-$well_pitch}] $well_pitch] {
    strap m2 0.3 $x $follower_dc $x [expr {$sheet_y - 0.5}]
    via2 $x [expr {$sheet_y - 0.5}]
}
strap m3 0.8 [expr {-1.5*$well_pitch-1}] $hn_bus [expr {2*$pitch_x}] $hn_bus
strap m3 0.8 [expr {-1.5*$well_pitch-1}] $hp_bus [expr {1.5*$well_pitch+1}] $hp_bus
strap m4 0.8 0 $cap_exit 0 $hp_bus
via3box 0 $hp_bus 0.25 0.16
via3box [expr {2*$pitch_x}] $hn_bus 0.25 0.16
strap m2 0.3 [expr {-0.5*$well_pitch}] $out_bus_p [expr {0.5*$well_pitch}] $out_bus_p
strap m2 0.3 [expr {-1.5*$well_pitch}] $out_bus_n [expr {1.5*$well_pitch}] $out_bus_n

# FOLLOWER TOPS
# Units of top_unit_nf fingers in two columns, A B / B A / A B ... (A = outp), in one n-well
# ringed by vdd. Odd rows are flipped so that rows share their gate buses and vdd buses.
if {$top_nf % $top_unit_nf} {error "top_nf must be a multiple of top_unit_nf"}
set top_pitch [pitch $top_l]
set top_units [expr {$top_nf / $top_unit_nf}]
set top_rows $top_units
set top_half [expr {($top_unit_nf * $top_pitch + 0.29) / 2}]
set top_cx [expr {$top_half + 1.2}]
set top_ring_x [expr {2 * $top_half + 2.7}]
set top_row [expr {$out_bus_n + 2.0 + $top_wf / 2}]
set vbp_x [expr {$top_cx + $top_half + 0.9}]
set row_y $top_row
set pads {}
set vdd_buses {}
for {set r 0} {$r < $top_rows} {incr r} {
    set facing [expr {$r % 2 == 0 ? 1 : -1}]
    set centre [expr {$row_y - $facing * $gate_shift}]
    lappend vdd_buses [expr {$centre - $facing * ($top_wf / 2 + 0.45)}]
    lappend pads [expr {$centre + $facing * ($top_wf / 2 + 0.205)}]
    foreach col {0 1} {
        set x [expr {($col == 0 ? -1 : 1) * $top_cx}]
        set net [expr {($r + $col) % 2 == 0 ? "outp" : "outn"}]
        place $top_cell $x $row_y [expr {$facing == 1 ? 0 : "v"}]
        set track [expr {$centre + ($col == 0 ? 0.45 : -0.45)}]
        set out_x [expr {$net eq "outp" ? -0.5 : 0.5}]
        for {set k 0} {$k <= $top_unit_nf} {incr k} {
            set strip_x [expr {$x + ($k - $top_unit_nf / 2.0) * $top_pitch}]
            if {$k % 2 == 0} {
                strap m1 0.23 $strip_x [expr {$centre - $facing * $top_wf / 2}] $strip_x [expr {$centre - $facing * ($top_wf / 2 + 0.45)}]
            } else {
                via1 $strip_x $track
            }
        }
        set far [expr {$x + ($col == 0 ? -1 : 1) * ($top_half - 0.145)}]
        strap m2 0.3 $far $track $out_x $track
        via2 $out_x $track
    }
    set row_y [expr {$row_y + ($facing == 1 ? 2 * ($top_wf / 2 + 0.435 - $gate_shift) + 0.36 : 2 * ($top_wf / 2 + 0.45 + $gate_shift))}]
}
# VBP_REF, VDD AND OUTPUTS
set gate_span [expr {$top_cx + $top_half - 0.145 - $top_pitch / 2 + 0.25}]
set gate_buses {}
foreach {low high} $pads {
    rect m1 -$gate_span $low $vbp_x $high
    lappend gate_buses [expr {($low + $high) / 2}]
    via1 $vbp_x [expr {($low + $high) / 2}] h
}
foreach y [lsort -unique -real $vdd_buses] {
    strap m1 0.3 -$top_ring_x $y $top_ring_x $y
}
set top_ring_bottom [expr {$top_row - $top_wf / 2 - 1.4}]
set top_ring_top [expr {[lindex [lsort -real $vdd_buses] end] + 0.55}]
rect nwell [expr {-$top_ring_x-0.5}] [expr {$top_ring_bottom-0.5}] [expr {$top_ring_x+0.5}] [expr {$top_ring_top+0.5}]
ring nsd nsc -$top_ring_x $top_ring_bottom $top_ring_x $top_ring_top
strap m2 0.3 $vbp_x [lindex $gate_buses 0] $vbp_x [lindex $gate_buses end]
strap m3 0.3 -0.5 $out_bus_p -0.5 [expr {$top_ring_top + 1.0}]
strap m3 0.3 0.5 $out_bus_n 0.5 [expr {$top_ring_top + 1.0}]
via2 -0.5 $out_bus_p
via2 0.5 $out_bus_n

# BYPASS CAPACITOR
# vbp_ref on the top plates, vdd on the bottom plate.
set bypass_x [expr {$sheet_x + 1.0 + 1.5 + $bypass_w / 2.0}]
set bypass_y0 [expr {$top_ring_top + 0.5 - $bypass_mf * ($bypass_l + $cap_gap) + $cap_gap}]
set bypass_plate_x [expr {$bypass_w / 2.0 - 0.195}]
set bypass_plate_y [expr {$bypass_l / 2.0 - 0.195}]
rect m3 [expr {$bypass_x - $bypass_w / 2.0 - 1.5}] [expr {$bypass_y0 - 1.5}] \
    [expr {$bypass_x + $bypass_w / 2.0 + 1.5}] [expr {$bypass_y0 + $bypass_mf * ($bypass_l + $cap_gap) - $cap_gap + 1.5}]
for {set m 0} {$m < $bypass_mf} {incr m} {
    set y [expr {$bypass_y0 + $bypass_l / 2.0 + $m * ($bypass_l + $cap_gap)}]
    rect mimcap [expr {$bypass_x-$bypass_w/2.0}] [expr {$y-$bypass_l/2.0}] [expr {$bypass_x+$bypass_w/2.0}] [expr {$y+$bypass_l/2.0}]
    rect mimcc [expr {$bypass_x-$bypass_plate_x+0.005}] [expr {$y-$bypass_plate_y+0.005}] [expr {$bypass_x+$bypass_plate_x-0.005}] [expr {$y+$bypass_plate_y-0.005}]
    rect m4 [expr {$bypass_x-$bypass_plate_x}] [expr {$y-$bypass_plate_y}] [expr {$bypass_x+$bypass_plate_x}] [expr {$y+$bypass_plate_y}]
}
strap m4 2.0 $bypass_x [expr {$bypass_y0 + $bypass_l / 2.0}] $bypass_x [expr {$bypass_y0 + $bypass_l / 2.0 + ($bypass_mf - 1) * ($bypass_l + $cap_gap)}]
set vbp_y [lindex $gate_buses 0]
set island_x [expr {$bypass_x - $bypass_w / 2.0 - 2.2}]
strap m4 0.8 $island_x $vbp_y [expr {$bypass_x - $bypass_plate_x}] $vbp_y
stack23 $island_x $vbp_y
strap m2 0.3 $vbp_x $vbp_y $island_x $vbp_y
set vdd_y [expr {$top_ring_top - 1.0}]
stack12 $top_ring_x $vdd_y
strap m3 0.6 $top_ring_x $vdd_y [expr {$bypass_x - $bypass_w / 2.0}] $vdd_y

# PORTS
proc pin {name layer x y {port 1}} {
    at $layer $x $y 0.15 0.15
    label $name c $layer
    if {$port} {port make}
}
pin vdd m3 $bypass_x [expr {$bypass_y0 - 0.8}]
pin vss m3 [expr {-$sheet_x + 0.7}] 0
pin tp m3 [expr {$nmos_x - $input_x}] [expr {$nmos_ring_bottom - 1.8}]
pin tn m3 [expr {$nmos_x + $input_x}] [expr {$nmos_ring_bottom - 1.8}]
pin phi m3 $phi_x [expr {$nmos_ring_bottom - 1.8}]
pin phib m2 [expr {$phib_end - 0.15}] $dummy_top
pin vbp_ref m2 [expr {$island_x - 1.0}] $vbp_y
pin outp m3 -0.5 [expr {$top_ring_top + 0.85}]
pin outn m3 0.5 [expr {$top_ring_top + 0.85}]
pin hp m4 [expr {-2 * $pitch_x}] 0 0
pin hn m4 [expr {2 * $pitch_x}] 0 0

# OUTPUT
cd $out_dir
cellname delete (UNNAMED)
writeall force
gds write th_core.gds
quit -noprompt
