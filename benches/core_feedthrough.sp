hold feedthrough of the core alone: the held differential against a line step in hold
* tp and tn come from level sources through the buffer's output, 80 ohm with 150 fF, as in the
* core's droop deck. The line sits at the top level (+200 mV across tp and tn) and, in the ninth
* hold, steps to the bottom level about 0.25 ns after the opening (0.17 to 0.29 ns over the corners,
* as phi falls later at ss) and back before the next track.
* From the tenth hold it sits at the bottom level, and in the fourteenth it steps to the top and
* back. Each step's hold is read where the ADC reads, 3 ns after the opening, against the hold
* before it, which tracked the same level: the difference over the step at tp - tn is the
* feedthrough. The same difference between two holds with no step shows the period-to-period
* drift that the reading carries.
.param cm = {0.36 * vdd}
.param level = 0.1
.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8

* SUPPLY
vdd vdd 0 {vdd}

* TOP BIAS: a kit pfet diode of eight top fingers, fed from a kit poly resistor
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xrbias vbp 0 0 sky130_fd_pr__res_high_po W=1 L=90

* LINE AT THE BUFFER OUTPUT
* Steps of 30 ps; clk starts to fall at 85.5 and 135.5 ns, phi crosses 0.9 V about 0.25 ns
* later (tt), and each step crosses zero at tp - tn about 0.25 ns after that.
vsp sp 0 pwl(0 {cm+level} 85.97n {cm+level} 86.0n {cm-level} 90.0n {cm-level} 90.03n {cm+level}
+ 100.0n {cm+level} 100.03n {cm-level} 135.97n {cm-level} 136.0n {cm+level} 140.0n {cm+level} 140.03n {cm-level})
vsn sn 0 pwl(0 {cm-level} 85.97n {cm-level} 86.0n {cm+level} 90.0n {cm+level} 90.03n {cm-level}
+ 100.0n {cm-level} 100.03n {cm+level} 135.97n {cm+level} 136.0n {cm-level} 140.0n {cm-level} 140.03n {cm+level})
rsourcep sp tp 80
rsourcen sn tn 80
csourcep tp 0 150f
csourcen tn 0 150f

* CLOCK: 100 MHz, 80 ps edges, through the product's own driver (schematic)
.include $ROOT/build/xschem/th_clkdrv.spice
vclk clks 0 pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)
rclk clks clk 50
xclk vdd 0 0 clk phi phib th_clkdrv

* CORE AND ADC LOADS
xdut vdd 0 tp tn phi phib vbp outp outn th_core
cloadp outp 0 500f
cloadn outn 0 500f

.save v(outp) v(outn) v(tp) v(tn) v(phi) v(xdut.hp) v(xdut.hn)
.control
set num_threads=1
tran 2p 141n 0 10p
let dout = v(outp) - v(outn)
let dline = v(tp) - v(tn)
let dhold = v(xdut.hp) - v(xdut.hn)

* OPENINGS AND READS
meas tran open_down when v(phi)=0.9 fall=9
meas tran open_up when v(phi)=0.9 fall=14
meas tran line_down when dline=0 cross=1 td=80n
meas tran line_up when dline=0 cross=1 td=130n
let step_after_open_ns = max(line_down - open_down, line_up - open_up) * 1e9
let step_before_open_ns = min(line_down - open_down, line_up - open_up) * 1e9
echo "step_after_open_ns = $&step_after_open_ns"
echo "step_before_open_ns = $&step_before_open_ns"

* Reads 3 ns after each opening of holds 7, 8, 9 (top level) and 12, 13, 14 (bottom level).
foreach hold 7 8 9 12 13 14
  meas tran topen when v(phi)=0.9 fall=$hold
  let tread = topen + 3e-9
  let tline = topen - 0.1e-9
  meas tran out_$hold find dout at=$&tread
  meas tran hold_$hold find dhold at=$&tread
  meas tran line_$hold find dline at=$&tread
  meas tran before_$hold find dline at=$&tline
end

* FEEDTHROUGH
* Signed: positive when the held value moves with the line.
let swing_down = line_9 - before_9
let swing_up = line_14 - before_14
let down_pct = (out_9 - out_8) / swing_down * 100
let up_pct = (out_14 - out_13) / swing_up * 100
let hold_down_pct = (hold_9 - hold_8) / swing_down * 100
let hold_up_pct = (hold_14 - hold_13) / swing_up * 100
let drift_pct = max(abs(out_8 - out_7), abs(out_13 - out_12)) / abs(swing_down) * 100
let feedthrough_pct = max(abs(down_pct), abs(up_pct))
let swing_mv = min(abs(swing_down), abs(swing_up)) * 1e3
echo "swing_mv = $&swing_mv"
echo "feedthrough_down_pct = $&down_pct"
echo "feedthrough_up_pct = $&up_pct"
echo "hold_node_down_pct = $&hold_down_pct"
echo "hold_node_up_pct = $&hold_up_pct"
echo "drift_pct = $&drift_pct"
echo "feedthrough_pct = $&feedthrough_pct"
.endc
.end
