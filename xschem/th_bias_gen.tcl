#!/usr/bin/env tclsh
# Types out th_bias_core.sym, th_bias_core.sch and th_bias.sch from the device lists below.
# Run from the project root: tclsh xschem/th_bias_gen.tcl

set R [file dirname [info script]]
source [file join $R schlib.tcl]
# ---------------- symbol of the V/R reference ----------------
set pins {vdd inout vss inout vota out vn in ibcg inout vbp_ref out bias_ok out}
set s "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
append s "L 4 -60 -80 60 -80 {}\nL 4 60 -80 60 80 {}\nL 4 60 80 -60 80 {}\nL 4 -60 80 -60 -80 {}\n"
set y -60
foreach {p d} $pins {
  append s "L 4 -80 $y -60 $y {}\nB 5 -82.5 [expr {$y-2.5}] -77.5 [expr {$y+2.5}] {name=$p dir=$d}\nT {$p} -55 [expr {$y-6}] 0 0 0.15 0.15 {}\n"
  incr y 20
}
append s "T {@symname} -50 -100 0 0 0.2 0.2 {}\nT {@name} -50 85 0 0 0.2 0.2 {}\n"
set f [open $R/th_bias_core.sym w]; puts -nonewline $f $s; close $f

# ---------------- V/R reference ----------------
header xschem/th_bias_gen.tcl
set n 0
foreach {p d} $pins {
  incr n
  set kind [dict get {inout iopin out opin in ipin} $d]
  pin $kind -400 [expr {-600+40*$n}] $p $n
}
# loop diode and forcing NMOS
mos pfet_01v8 0 0 Mpd 16 1 4 vg vg vdd vdd {4 units of W 4 L 1, diode of the loop; L 1 for the A/B match}
mos nfet_01v8_lvt 400 0 Mnl 5 2 1 vg vn vss vss {5/4 of OTA load density, current grows until the PNPs conduct}
# branch tops
mos pfet_01v8 800 0 Mpa 16 1 4 na vg vdd vdd {4 units, branch A; 4x the area of L 0.5 halves the A/B error at low current}
mos pfet_01v8 1200 0 Mpb 16 1 4 nb vg vdd vdd {4 units, branch B, matched to Mpa}
# PNPs and resistors
pnp 0 400 Q1 1 na vss vss {1x emitter}
pnp 400 400 Q2 8 e2 vss vss {8x emitter, dVbe = VT ln 8}
res 800 400 R2 1 26.52 nb e2 vss {dVbe resistor, with R1B sets the value and TC of the V/R current}
# R1 of branch A is 1.5x that of branch B: with the PNPs off the two branches would balance at any
# current, a second state; the ratio keeps ta above tb there by far more than offset and mismatch.
res 1200 400 R1a 1 60 na ta vss {R1A upper, 0.15 of R1A}
res 1600 400 R1b 1 176.6 ta tk vss {R1A middle, taps at 0.85 Vbe for OTA input range}
res 2800 400 R1e 1 164.4 tk vss vss {R1A lower, tk at 0.41 of na for the bias_ok check}
res 2000 400 R1c 1 40 nb tb vss {R1B upper, R1A/1.5}
res 2400 400 R1d 1 227.3 tb vss vss {R1B lower, R1A/1.5}
# OTA
mos pfet_01v8 0 800 Mpt 8 1 2 tail vg vdd vdd {2 units tail, scales with the loop current}
mos pfet_01v8_lvt 400 800 Mi1 32 2 4 d1 ta tail vdd {lvt pair, W 32 L 2: offset sets the V/R current and start-up margin}
mos pfet_01v8_lvt 800 800 Mi2 32 2 4 vota tb tail vdd {lvt pair, W 32 L 2: offset sets the V/R current and start-up margin}
mos nfet_01v8_lvt 1200 800 Mn1 1 2 1 d1 d1 vss vss {mirror load, Vgs matches Mnl}
mos nfet_01v8_lvt 1600 800 Mn2 1 2 1 vota d1 vss vss {mirror load}
cap 2000 800 Cc 32 32 vota vss {dominant pole, about 2 pF for 75 deg with the larger pair and mirrors}
# vbp_ref
mos nfet_01v8_lvt 0 1200 Mnc 5 2 1 vbp_ref vn vss vss {copy of Mnl, same drain voltage}
mos pfet_01v8 400 1200 Mpr 8 0.5 4 vbp_ref vbp_ref vdd vdd {4 units at 4 I_U, low impedance for 400 gates}
# start-up
mos pfet_01v8 800 1200 Mvd 16 1 4 suvr vg vdd vdd {4 units sense the loop current}
mos pfet_01v8 1600 1200 Mvs 0.42 1 1 vn suvr vdd vdd {kicks the amplifier output up until current flows}
mos nfet_01v8 1200 1200 Mvw 0.42 8 1 suvr vdd wv vss {weak pull-down, two in series, under 4 uA}
mos nfet_01v8 2000 1200 Mvw2 0.42 8 1 wv vdd vss vss {weak pull-down, two in series}
mos pfet_01v8 0 1600 Mkc 4 1 1 ck vg vdd vdd {1 unit charges the bias_ok timer}
# constant-gm core
mos pfet_01v8_lvt 3200 0 Mcp1 4 0.35 2 a a vdd vdd {1 CG unit, gm held to 1/R}
mos pfet_01v8_lvt 3600 0 Mcp2 16 0.35 8 b a s s {4 CG units, own well}
res 4000 0 Rcg 1 8.6 vdd s vss {sets gm of the CG unit, 100 uA}
mos nfet_01v8 4400 0 Mcn1 80 2 16 a b vss vss {long L mirror, low Vdsat}
mos nfet_01v8 4800 0 Mcn2 80 2 16 b b vss vss {long L mirror diode}
mos nfet_01v8 5200 0 Mcn3 80 2 16 ibcg b vss vss {ibcg sink, holds 95 % at 0.25 V at ff hot}
# constant-gm start-up
mos pfet_01v8_lvt 3200 400 Mcd 0.84 0.35 1 sucg a vdd vdd {senses core current, about 20 uA}
mos nfet_01v8 3600 400 Mcw 0.42 8 1 sucg vdd wc vss {weak pull-down, two in series, under 4 uA}
mos pfet_01v8 4000 400 Mcip 0.84 0.15 1 stcg sucg vdd vdd {start-up inverter}
mos nfet_01v8 5200 1600 Mcw2 0.42 8 1 wc vdd vss vss {weak pull-down, two in series}
mos nfet_01v8 4400 400 Mcin 0.42 0.15 1 stcg sucg vss vss {start-up inverter}
mos nfet_01v8 4800 400 Mcs 0.42 1 1 a stcg b vss {injects current from a into b}
# bias_ok: NAND resets the timer while either current is missing
mos pfet_01v8 6400 0 Mkv 8 1 2 okvr vg vdd vdd {2 units, V/R level sense}
res 6800 0 Rkv 0.35 70.5 okvr okref vss {1.1 V at full current: Mkv needs the supply to carry it}
res 6800 400 Rkv2 0.35 70.5 okref vss vss {0.55 V at full current, for both checks}
res 8000 0 Rdv1 0.35 97 vdd vdiv vss {supply divider, 0.405 vdd}
res 8000 400 Rdv2 0.35 66 vdiv vss vss {supply divider, trips near 1.35 V: okref varies 5 % over mismatch}
mos pfet_01v8 8400 0 Mdt 4 1 1 dtail vg vdd vdd {1 unit tail of the supply check}
mos pfet_01v8_lvt 8800 0 Md1 2 1 1 dd1 vdiv dtail vdd {supply check pair}
mos pfet_01v8_lvt 9200 0 Md2 2 1 1 okdd okref dtail vdd {supply check pair}
mos nfet_01v8_lvt 9600 0 Md3 1 2 1 dd1 dd1 vss vss {supply check load}
mos nfet_01v8_lvt 10000 0 Md4 1 2 1 okdd dd1 vss vss {supply check load, low while the tail is off}
mos pfet_01v8 8400 400 Mdi1p 0.84 0.15 1 okddb okdd vdd vdd {level restore}
mos nfet_01v8 8800 400 Mdi1n 0.42 0.15 1 okddb okdd vss vss {level restore}
mos pfet_01v8 9200 400 Mdi2p 0.84 0.15 1 okvdd okddb vdd vdd {level restore}
mos nfet_01v8 9600 400 Mdi2n 0.42 0.15 1 okvdd okddb vss vss {level restore}
mos pfet_01v8_lvt 7200 0 Mkg 0.42 0.35 1 okcg a vdd vdd {CG level sense, about 10 uA}
mos nfet_01v8_lvt 7600 0 Mks 1 2 1 okcg vn vss vss {bandgap sink, about 4 uA, CG ok above 40 % of tt}
# V/R check: okref (I x R) against tk (0.41 Vbe): true from 55 to 80 % of the final current, never
# while Q1 is off, where okref/tk is fixed by resistor ratios near 0.7
mos pfet_01v8 10400 0 Mvt 4 1 1 vrtail vg vdd vdd {1 unit tail of the V/R check}
mos pfet_01v8_lvt 10800 0 Mv1 2 1 1 vrd1 okref vrtail vdd {V/R check pair, low input level}
mos pfet_01v8_lvt 11200 0 Mv2 2 1 1 vrcmp tk vrtail vdd {V/R check pair, low input level}
mos nfet_01v8_lvt 11600 0 Mv3 1 2 1 vrd1 vrd1 vss vss {V/R check load}
mos nfet_01v8_lvt 12000 0 Mv4 2 2 1 vrcmp vrd1 vss vss {2x Mv3: reads not ok unless okref exceeds tk by about 25 mV, over the pair's offset at low current}
mos nfet_01v8 10400 400 Mvn 1 0.5 1 vrcmpb vrcmp vss vss {gain stage: vrcmp swings only to the tail}
mos pfet_01v8 10800 400 Mvp 0.42 8 1 vrcmpb vss vdd vdd {weak pull-up, under 1 uA: no current reads as not ok}
mos pfet_01v8 11200 400 Mvop 0.84 0.15 1 vrok vrcmpb vdd vdd {level restore}
mos nfet_01v8 11600 400 Mvon 0.42 0.15 1 vrok vrcmpb vss vss {level restore}
mos pfet_01v8 3200 800 Mg1 0.84 0.15 1 rst vrok vdd vdd {NAND of both level senses}
mos pfet_01v8 3600 800 Mg2 0.84 0.15 1 rst okcg vdd vdd {NAND of both level senses}
mos nfet_01v8 4000 800 Mg3 0.84 0.15 1 rst vrok gm vss {NAND of both level senses}
mos nfet_01v8 4400 800 Mg4 0.84 0.15 1 gm okcg gm2 vss {NAND of both level senses}
mos pfet_01v8 3200 1600 Mg5 0.84 0.15 1 rst okvdd vdd vdd {NAND with the supply check}
mos nfet_01v8 3600 1600 Mg6 0.84 0.15 1 gm2 okvdd vss vss {NAND with the supply check}
mos nfet_01v8 4800 800 Mkr 0.42 0.15 1 ck rst vss vss {timer reset}
cap 5200 800 Ck 25 25 ck vss {1.3 pF, about 0.3 us at I_U}
mos pfet_01v8 3200 1200 Mo1p 0.84 0.15 1 okb ck vdd vdd {output buffer}
mos nfet_01v8 3600 1200 Mo1n 0.42 0.15 1 okb ck vss vss {output buffer}
mos pfet_01v8 4000 1200 Mo2p 1.68 0.15 1 bias_ok okb vdd vdd {output driver}
mos nfet_01v8 4400 1200 Mo2n 0.84 0.15 1 bias_ok okb vss vss {output driver}
save $R/th_bias_core.sch

# ---------------- th_bias: the core with its amplifier output closed on vn ----------------
header xschem/th_bias_gen.tcl
set n 0
foreach {p k} {vdd iopin vss iopin ibcg iopin vbp_ref opin bias_ok opin} { incr n; pin $k -400 [expr {-600+40*$n}] $p $n }
sub xschem/th_bias_core.sym 0 -300 xcore {-80 -60 -80 -40 -80 -20 -80 0 -80 20 -80 40 -80 60} {vdd vss vn vn ibcg vbp_ref bias_ok} {loop closed here, the stability bench opens it}
save $R/th_bias.sch
