model parameters: pedestal, track settling and memory from line steps at the opening
* The line, pads, clock, loads and wire estimates are those of the channel bench and the top
* level, with the trim at mid-scale (128) and the comparator idle as the outputs' load. Six
* openings, 10 ns apart from 15.2 ns, each at the centre of a 1 ns symbol:
*   0, 1  line at zero (the first one settles the clock driver and the bias)
*   2     +200 mV through the whole track phase and at the opening
*   3     -200 mV in track, +200 mV from 0.5 ns before the opening
*   4     -200 mV through the whole track phase and at the opening
*   5     +200 mV in track, -200 mV from 0.5 ns before the opening
* The line returns to zero 0.5 ns after each opening, while the hold is read, as the next
* symbols of a pattern would, and its mean over the run is zero, so the coupling stays put.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 0 ibcg vbp bias_ok th_bias

* LINE
* Open-circuit levels of +-400 mV differential give +-200 mV across the terminated pins.
* Edges are 50 ps linear ramps, as in the channel bench.
vlinep linep 0 PWL(0 0 28.675n 0 28.725n 0.2 35.675n 0.2 35.725n 0 38.675n 0 38.725n -0.2
+ 44.675n -0.2 44.725n 0.2 45.675n 0.2 45.725n 0 48.675n 0 48.725n -0.2 55.675n -0.2 55.725n 0
+ 58.675n 0 58.725n 0.2 64.675n 0.2 64.725n -0.2 65.675n -0.2 65.725n 0)
vlinen linen 0 PWL(0 0 28.675n 0 28.725n -0.2 35.675n -0.2 35.725n 0 38.675n 0 38.725n 0.2
+ 44.675n 0.2 44.725n -0.2 45.675n -0.2 45.725n 0 48.675n 0 48.725n 0.2 55.675n 0.2 55.725n 0
+ 58.675n 0 58.725n -0.2 64.675n -0.2 64.725n 0.2 65.675n 0.2 65.725n 0)
rlinep linep srcp 50
rlinen linen srcn 50
ccouplep srcp padp 100n
ccouplen srcn padn 100n
cpadp padp 0 200f
cpadn padn 0 200f

* CLOCK
* As in the channel bench: 100 MHz from 50 ohm with 100 ps edges, the switch opening at the
* centre of the symbol.
vclock clocks 0 PULSE(0 {vdd} 9.93n 100p 100p 4.9n 10n)
rclock clocks clk 50

* SIGNAL PATH
xinbuf vdd 0 0 padp padn tp tn ibcg th_inbuf
xclock vdd 0 0 clk phi phib th_clkdrv
xcore vdd 0 tp tn phi phib vbp outp outn th_core

* TRIM DAC AT MID-SCALE (128)
vtrimlow tlow 0 0
vtrimhigh thigh 0 {vdd}
xdac vdd 0 vbp tlow tlow tlow tlow tlow tlow tlow thigh tp tn th_dac

* IDLE COMPARATOR AND ADC LOADS
xcomparator vdd 0 outp outn tlow clk tlow compq th_comp
cadcp outp 0 500f
cadcn outn 0 500f
* ROUTES BETWEEN THE CELLS: the estimated loads of pam4_th (spice/th_routes.spice)
.include $ROOT/spice/th_routes.spice
xroutes 0 padp padn tp tn phi phib outp outn vbp clk th_routes

.save v(phi) v(tp) v(tn) v(xcore.hp) v(xcore.hn) v(outp) v(outn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 20p 68.5n
let track = v(tp) - v(tn)
let hold = v(xcore.hp) - v(xcore.hn)
let out = v(outp) - v(outn)
wrdata step_wave.txt v(phi) track hold out
.endc
.end
