# pam4_th datasheet

pam4_th is a differential track-and-hold on SKY130 (sky130A, 1.8 V devices) for the eye-monitor ADC
of an automotive multi-gigabit Ethernet PHY. It tracks the 100 ohm line while `clk` is high and
holds it while `clk` is low; the sample is taken as the switches open, one clock-driver delay
after `clk` falls (0.21 ns at tt and 0.18 to 0.30 ns over the four corners for the schematic
driver and core, mid-supply points, design runs of the `clkdrv` bench of `runs/runs.toml` on
8d8c46e; the drawn driver that pam4_th uses opens the switches later, and its delay is not given
here). The ADC samples `outp` and `outn` during the hold phase:
PMOS source followers near 1.1 V common mode, each for a 500 fF load. At 100 MS/s and 1 GBd the
switch opens ten symbols later each period, so a pattern whose length is prime to ten is visited
symbol by symbol in equivalent time.

At reset release, on every `cal_req` and at every wake from power-down, the block cancels its own
differential offset with the line idle, then raises `cal_done`. The trim code stays in force until
the next calibration or reset, power-down included.

Every figure on this page names the run that made it. "Sign-off run" is `signoff run
signoff/pam4_th.toml` inside `make test` (CI) on a clean clone of revision 8d8c46e (2026-12-25),
except the plots and the paragraphs that name another revision: the four drawn cells (th_inbuf,
th_dac, th_clkdrv, th_core) are their layouts' extractions (capacitance, parallel fingers merged),
th_comp and th_bias are schematic netlists with junction areas, the routes between the cells are
estimated loads (`spice/th_routes.spice`), and the calibration logic is co-simulated in Icarus. The
model rows of the performance table and the figures of the model section come from the same CI
run on revision 40e5850, in which every other row of that table came out as in the 8d8c46e run.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | in | line, AC-coupled by the PHY; terminated about 100 ohm differential, common mode set inside |
| clk | in | 100 MHz CMOS sampling clock, 50% duty; also clocks the calibration logic |
| rst_n | in | active-low reset, asynchronous assert, synchronised release; release starts a calibration |
| cal_req | in | a rising edge starts or restarts a calibration (synchronised, two flip-flops) |
| pd | in | power-down, high: every block off, trim kept; its fall starts the bias and a calibration (synchronised, two flip-flops) |
| outp, outn | out | held differential output, PMOS source followers, each for a 500 fF ADC load |
| cal_done | out | low while a calibration runs, high when it has finished |
| trim[7:0] | out | the trim code in force, in half steps (0.625 mV at the buffer output), for read-back |
| vdd, vss | supply | one domain, 1.62 to 1.98 V |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Sampling clock | | 100 | | MHz |
| Line symbol rate | | 1 | | GBd |
| Input swing across the pins | | 400 | | mVppd |
| Load on each output | | 500 | | fF |
| Coupling capacitors (PHY side) | | 100 | | nF |

## Use

**Power-up.** `rst_n` may be released at any time. The bias holds `bias_ok` low until both of its
currents have settled for the supply present and vdd has passed about 1.5 V, and the logic waits
for `bias_ok` before it calibrates. A supply dip below 1.4 V drops `bias_ok`; the logic drops
`cal_done` and calibrates again once the bias is back. In a design run at tt (`supply_dip` of
`runs/runs.toml`, schematic cells and extracted core, revision b10ee22), the supply fell from 1.8 to
1.3 V for 1 us after a calibration: `bias_ok` fell 0.16 us after the supply began to fall and `cal_done` 0.03 us
later, `bias_ok` rose 0.35 us after the supply returned and `cal_done` 1.10 us after it, with the
held offset 0.09 mV before the dip and -0.04 mV after.

**Coupling capacitors.** The pins' common mode settles through the PHY's coupling capacitors.
This matters at power-up only: in power-down the pins are held near their running level, so a
calibration right after wake is valid (see Power-down). In
the power-up run (`make runs`: 1 us ramp, rst_n at its end, 100 nF, tt, first cut) the pins settled
with a time constant of about 11 us; a calibration started 1 us after power-up gave code 162
against 168 at the operating point. A calibration is valid only once the common mode has
settled: release `rst_n`, or raise `cal_req`, at least 55 us (five time constants) after the supply
is in range with 100 nF coupling capacitors, and in proportion for other values (0.55 us for each
nF). This time comes from the measured time constant; the run did not simulate the whole 55 us.

**Calibration handshake.**
- The PHY puts the line in electrical idle before it raises `cal_req`, and keeps it idle until
  `cal_done` rises.
- `cal_req` stays high for at least 4 clock cycles.
- `cal_done` falls within 3 cycles of the rising edge of `cal_req`. The PHY ignores `cal_done` for
  4 cycles after raising `cal_req`, then waits for it to rise before it sends data again.
- A request during a calibration restarts it. A request within the last cycles of a calibration
  can let `cal_done` rise for one or two cycles before it falls; the 4-cycle rule hides this.
- Reset aborts a calibration and sets the code to 128 (mid-scale).
- A calibration takes 78 clock cycles from reset release with the bias up (0.772 us at 100 MHz),
  at most 150 with the bias 50 cycles late.

These cases are checked by the self-checking logic bench (`tb/th_cal_tb.sv`, through the
real-number model).

## Power-down

`pd` high turns every block off between eye scans and keeps the trim code. The logic synchronises
`pd` with two flip-flops on `clk` and then stops its own clock with the kit's clock gate, so only
those two flip-flops and the gate keep switching. A calibration that is running when `pd` rises is
abandoned: `cal_done`, `comp_en` and `swap` fall, the code in force stays, and `cal_req` is ignored
until `pd` falls. On the fall of `pd` the bias starts as at power-up, and the logic waits for
`bias_ok` and 16 cycles, then calibrates and raises `cal_done`. `rst_n` during power-down sets the
code to 128 and keeps the clock stopped.

In power-down:
- The bias has both loops, its start-up and its amplifier off, `vbp_ref` and the common-gate bias
  at vdd and `bias_ok` low.
- The buffer's R_t strips and feed sources hang from a header that opens, and the switches in series
  with R_pu open, so no DC path crosses the buffer. A divider of 500 kohm holds the header node, and
  through R_t the pins, at 0.76 vdd, where the pins sit when running (0.74 to 0.78 vdd over the
  corners). The pins then see about 280 ohm differential (the two R_t through their common node)
  and about 90 kohm common mode.
- The clock driver's first stage is a NAND with the complement of `pd`: `phi` stays low and the
  switches open with `clk` running.
- The DAC sources and the follower tops are off with `vbp_ref`. The hold nodes discharge through
  the open switches to tp and tn, which R_L holds at vss, and `outp` and `outn` rest near vss.

| Corner | Supply current, analog cells and kit buffers | Logic (estimate) | pd's fall to cal_done | Pins | Outputs |
|---|---|---|---|---|---|
| tt 1.8 V 27 C | 4.53 uA | | 1.29 us | 1.368 V | 0.07 mV |
| ss 1.62 V -40 C | 3.79 uA | | 1.48 us | 1.231 V | 53 mV |
| ss 1.62 V 125 C | 3.84 uA | | 1.58 us | 1.233 V | 0.07 mV |
| ff 1.98 V 125 C | 18.7 uA | 11.5 uA | 1.23 us | 1.522 V | 0 mV |

The analog figures are from the `powerdown` bench (a transient of the whole pam4_th with `pd`
high and `clk` at 100 MHz, then `pd`'s fall with the line idle through 100 nF), in the sign-off
run; the four drawn cells are extracted, th_comp and th_bias are schematics. The logic draws nothing in that
transient: its current is an estimate from OpenROAD's power report on the routed block with `pd`
high, at the flow's fast Liberty (ff 1.95 V 100 C, scaled to 1.98 V), with the charge of `clk`'s
own net added; sky130hd has no 125 C view, so leakage at 125 C is above it. Own rows hold the
analog current at 36 uA and the logic's at 14 uA, within the 50 uA budget of the whole IP. At ff,
125 C the clock driver's off devices take 10.8 uA of the analog total and the buffer 4.4 uA
(`pd_cells`, each cell on its own supply).

A calibration right after wake meets the pins still at their power-down level, since the coupling
capacitors hold them for tens of microseconds. The `wake_cm` bench gives the error this leaves:
the step of the pins' common mode at wake (-38 to +29 mV over the corners) times the held
output's sensitivity to that common mode, at most 0.03 mV at the corners and 0.32 mV over 16
mismatch samples at tt (own rows, at most 2 mV).

## Performance

The table below is the output of `python3 doc/datasheet_table.py` on the sign-off run, pasted in,
with the hold SNR row's status added to its last column by hand.
Least, typical and greatest are over the four locked corners (tt 1.8 V 27 C; ss 1.62 V -40 C;
ss 1.62 V 125 C, res and cap high; ff 1.98 V 125 C, res and cap low) and, where a row asks, -40,
27 and 125 C or 1.62 and 1.98 V at each; typical is the tt value (the higher of the two at tt for a
row at both supplies), or the median sample for a mismatch row (30 or 16 fixed-seed samples at
tt). "Kind" says whether the limit is the specification's (locked), the
project's own, or a stretch row that gates nothing.

| Row | Limit | Least | Typical | Greatest | Worst at | Simulated | Kind |
|---|---|---|---|---|---|---|---|
| track bw | ≥ 1.2 GHz | 1.37 | 1.831 | 2.333 | ss_cold temp=125 | extracted cells | locked |
| offset residual | ≤ 4 mV | 0.002083 | 0.2411 | 0.5142 | tt sample 5 | model with th_cal, from extracted-cell runs | locked |
| droop | ≤ 20 uV/ns | 2.96 | 2.96 | 6.68 | ff_hot temp=125 | extracted cells | locked |
| rlm | ≥ 0.97 | 0.9826 | 0.9965 | 0.9967 | ss_cold | extracted cells, logic co-simulated | locked |
| cal time | ≤ 1.5 us | 0.7721 | 0.7722 | 0.7722 | ss_cold | extracted cells, logic co-simulated | locked |
| power | ≤ 30 mW | 22.11 | 22.11 | 22.11 | tt | extracted cells, logic co-simulated | locked |
| model agreement | ≤ 5 mV | 0.6904 | 0.7951 | 0.845 | ff_hot | model against extracted cells | locked |
| offset before cal | ≤ 80 mV | 0.4222 | 4.741 | 16.12 | tt sample 6 | model with th_cal, from extracted-cell runs | stretch |
| hold snr | ≥ 58 dB | 59.6 | 59.73 | 59.96 | ff_hot temp=125 | extracted cells | stretch; not met at the outputs; 59.60 dB is the noise sampled at the hold nodes, without the output followers' noise on the 500 fF loads |
| s11 | ≤ -10 dB | -17.42 | -17.14 | -14.66 | ff_hot | extracted cells | stretch |
| function tt | ≥ 100 mV | 128.2 | 128.2 | 128.2 | tt | extracted cells, logic co-simulated | locked |
| function | ≥ 80 mV | 112.3 | 128.2 | 133.7 | ff_hot | extracted cells, logic co-simulated | locked |
| stability | ≥ 60 deg | 74.94 | 79.33 | 82.79 | ff_hot temp=-40 | schematic | locked |
| startup | ≤ 2 us | 0.1686 | 0.2254 | 0.4533 | ss_hot | schematic bias, extracted DAC | locked |
| logic bench | ≤ 0 | 0 | 0 | 0 | tt | Icarus | locked |
| logic reset | ≤ 0 | 0 | 0 | 0 | tt | Icarus | locked |
| logic route | ≤ 0 | 0 | 0 | 0 | tt | OpenROAD, sky130hd | locked |
| logic setup | ≥ 0 ns | 0.5289 | 0.5289 | 0.5289 | tt | OpenROAD, sky130hd | locked |
| logic hold | ≥ 0 ns | 0.0632 | 0.0632 | 0.0632 | tt | OpenROAD, sky130hd | locked |
| cg saturation | ≥ 0 mV | 45.96 | 537.9 | 838.9 | ff_hot vdd=1.62 | extracted buffer and DAC | own |
| model agreement supply | ≤ 5 mV | 0.359 | 1.478 | 1.478 | tt vdd=1.98 | model against extracted cells | own |
| dac range | ≥ 72 mV | 74.3 | 79.34 | 81.3 | ss_cold | extracted DAC, schematic bias | own |
| comp idle | ≤ 10 uW | 0.01294 | 0.019 | 2.861 | ff_hot | schematic | own |
| held memory | ≤ 4 mV | 0.6868 | 0.6868 | 2.532 | ss_cold | extracted cells, logic co-simulated | own |
| pd current | ≤ 36 uA | 3.79 | 4.526 | 18.71 | ff_hot | extracted cells, logic co-simulated | own |
| pd cells | ≤ 36 uA | 2.887 | 3.463 | 17.23 | ff_hot | extracted cells | own |
| logic pd current | ≤ 14 uA | 11.5 | 11.5 | 11.5 | tt | OpenROAD, sky130hd | own |
| wake time | ≤ 3 us | 1.232 | 1.292 | 1.582 | ss_hot | extracted cells, logic co-simulated | own |
| wake cm | ≤ 2 mV | 0.000127 | 0.001647 | 0.001647 | tt | extracted cells | own |
| bias ok current | ≤ 0.1 | 6.409e-05 | 6.591e-05 | 0.0006462 | ss_hot | schematic bias, extracted DAC | own |
| bias ok by 1v62 | ≤ 1.62 V | 1.5 | 1.518 | 1.521 | ss_cold | schematic bias, extracted DAC | own |
| bias ok once | ≥ 1 and ≤ 1 | 1 | 1 | 1 | tt | schematic bias, extracted DAC | own |
| bias ok dip | ≥ 1 | 1 | 1 | 1 | tt | schematic bias, extracted DAC | own |
| comp swap | ≤ 1 mV | 0 | 0.03125 | 0.09375 | tt sample 5 | schematic | own |
| calibration residual | ≤ 4 mV | 0.007542 | 0.1543 | 0.4891 | tt sample 20 | extracted cells, logic co-simulated | own |
| model residual agreement | ≤ 1 mV | 0.02272 | 0.1024 | 0.1636 | tt sample 13 | extracted cells against the model | own |
| calibration mismatch time | ≤ 1.5 us | 0.7722 | 0.7722 | 0.7722 | tt sample 9 | extracted cells, logic co-simulated | own |
| bias states | ≥ 1 and ≤ 1 | 1 | 1 | 1 | tt sample 1 | schematic bias, extracted DAC | own |
| bias start | ≥ 0.95 | 1 | 1 | 1 | tt sample 1 | schematic bias, extracted DAC | own |
| bias ok start | ≤ 0 | 0 | 0 | 0 | tt sample 1 | schematic bias, extracted DAC | own |
| bias ok trip | ≥ 0.4 and ≤ 0.9 | 0.6056 | 0.6935 | 0.7321 | tt sample 8 | schematic bias, extracted DAC | own |
| bias ok supply | ≥ 20 mV | 257.1 | 287.2 | 302.2 | tt sample 7 | schematic bias, extracted DAC | own |
| wake cm mismatch | ≤ 2 mV | 0.0147 | 0.1288 | 0.4736 | tt sample 11 | extracted cells | own |
| bias ok current mismatch | ≤ 0.1 | 5.991e-05 | 7.721e-05 | 9.198e-05 | tt sample 1 | schematic bias, extracted DAC | own |
| bias ok by 1v62 mismatch | ≤ 1.62 V | 1.502 | 1.517 | 1.544 | tt sample 7 | schematic bias, extracted DAC | own |
| bias ok once mismatch | ≥ 1 and ≤ 1 | 1 | 1 | 1 | tt sample 1 | schematic bias, extracted DAC | own |
| bias ok dip mismatch | ≥ 1 | 1 | 1 | 1 | tt sample 1 | schematic bias, extracted DAC | own |

Rows of this run beyond the table: power at the other corners 13.3 mW (ss_cold), 16.9 mW (ss_hot)
and 36.0 mW (ff_hot), where the specification sets no limit; held levels at tt -193.36, -64.45,
64.98 and 194.02 mV; `held_memory` 0.69 (tt), 2.53 (ss_cold), 1.83 (ss_hot) and 1.20 mV (ff_hot).

## Calibration

The calibration waits for the bias (`bias_ok`, synchronised) and 16 settling cycles, then runs two
7-bit successive-approximation searches of four clock cycles a bit. The second search swaps the
comparator's inputs and inverts its decision, so the comparator's own offset cancels in the mean of
the two codes. Both searches run with the DAC's half-step cell on, so each search's code marks a
bin whose centre is known. The final code is c1 + c2 + 2 in half steps, held at 255 at the top of
the range. The comparator is strobed at the end of each hold, where the ADC reads, behind PMOS swap
switches and kickback capacitors that present the same devices in both swap states.

One code step is about 0.62 mV at the buffer output at tt (`dac_dc` on the extracted DAC, sign-off
run: 0.622 mV at tt, 0.583 to 0.638 mV over the corners, DNL at most 0.02 LSB without mismatch),
and the trim range is at least 74.3 mV at every corner (own row `dac_range`, at least 72 mV).
The reference of the DAC is a bandgap voltage across a poly resistor of the buffer's load type, so
the step follows the load resistors over process and temperature.

![Offset after calibration over the mismatch samples](plots/residual.png)

`offset_mc`, sign-off run, 30 fixed-seed mismatch samples at tt on the extracted cells: the held offset before
calibration (from the model), after calibration on transistors, and after calibration in the
real-number model with th_cal, fed with that sample's in-situ switching thresholds and DAC
weights. `make mismatch` ran the same bench with 30 samples at every corner (`doc/review.md`).

## Held levels and track transfer

![Held output against the line level](plots/held_levels.png)

The held differential output at each of the channel bench's 34 sampling instants, against the
line's open-circuit level, at four corners (extracted cells, sign-off run; three corners shifted sideways by 12 or 24 mV
for legibility). The spread within a level is the memory of earlier symbols (own row
`held_memory`, at most 4 mV), 2.53 mV worst at ss, 1.62 V, -40 C.

![Track transfer](plots/transfer.png)

The differential transfer from the line to the hold nodes in track, normalised at 10 MHz, at each
corner's own temperature (`ac`, extracted cells, sign-off run). The dotted line marks the 1.2 GHz
limit.

## Drawn cells

Four cells are drawn, each by one Magic Tcl script (`layout/CELL.tcl`), each with its own
configuration (`signoff/CELL.toml`: DRC, LVS against its schematic and one row of its own), and
every bench of pam4_th runs on their extractions with capacitance, parallel fingers merged
(`make merged`). th_comp and th_bias are not drawn yet.

### Sampling core

![th_core layout](plots/th_core_layout.png)

`layout/th_core.tcl` (Magic) draws the switches and half-size dummies interleaved, the hold
capacitors as a common-centroid array of MIM units with a ring of dummy units, the followers in
four n-wells (ABBA, each tied to its own source) with the cross-coupled cancellation devices, and
the follower tops beside them, inside guard rings.

The off switch's source and drain strips couple each hold node to its own input by about 8 fF,
so a line step in hold would reach the held value (0.80 to 0.88% of the step before this was
cancelled). A row of the same li and m1 strips, with no diffusion or gate, sits between the switch
and dummy rows. Each of its units couples one hold node to the other input, so the step arrives on
both sides of the held differential in equal parts. The row is wiring, not devices, and is not in
the schematic. On the extraction each hold node couples 9.2 to 9.6 fF to either input.

`signoff run signoff/th_core.toml` in the same CI run: DRC zero in both decks, LVS match, droop of
the extracted core alone 15.6 uV/ns worst (ff, 125 C; at most 20), and own row `hold_feedthrough`
(a 400 mV differential step of tp - tn about 0.25 ns after the opening, the held differential read
3 ns after it) 0.034% at tt, 0.035 to 0.040% at the other corners, against 0.1%. The via arrays
and wider hold-path tracks drawn against the wiring's resistance moved the cancellation from
0.0073% at tt (b10ee22). Eight mismatch samples at each of tt and ss_cold on this drawing gave
0.033 to 0.039% (design run of 8d8c46e, `signoff sim signoff/th_core.toml feedthrough --samples 8`).

### Input buffer

![th_inbuf layout](plots/th_inbuf_layout.png)

`layout/th_inbuf.tcl` draws the common-gate pair in four n-wells (A B R B A, the replica in the
middle), each tied to its own source, with two dummy fingers a well; R_t as 20 poly strips a pin
interleaved A B B A with the replica's two strips in the centre and a dummy at each end; R_L and
R_pu as matched strips with dummies; the feed sources in one row, interleaved, beside the
power-down header of two 50-finger halves and its replica; the R_pu switches beside R_pu; guard
rings round every row. The pin tracks run 2 um apart, since the two pins' coupling to each other
and to their own outputs cost most of the bandwidth the drawing took. Own row `inbuf_gain`, the
gain from the pins to tp - tn at 10 MHz through a 100 ohm line with 200 fF pads, loaded by the
DAC and the extracted core (`signoff run signoff/th_inbuf.toml`, CI run of 8d8c46e): 1.072 (tt),
1.055 (ss_cold), 0.971 (ss_hot) and 1.045 (ff_hot), within 0.85 to 1.15.

### Trim DAC

![th_dac layout](plots/th_dac_layout.png)

`layout/th_dac.tcl` draws 255 units of W 4, L 3.2 um and the 32 units of the local bias diode in
one array of 27 x 11 slots, point-symmetric about the half-step unit in the centre: each pair of
opposite slots holds units of one bit, dealt out so that every bit's centroid is the centre, with a
ring of dummy units. Each row's track for a bit runs only from its units to the nearer of the bit's
two collectors. The switches (standard threshold, 0.5 um a unit) sit in mirror image above the
array, the outp side on the left and the outn side on the right. Own row `dac_carry`, the
mid-scale carry step's error from the mean step (codes 127 to 128), in each of 16 mismatch samples at tt
(`signoff run signoff/th_dac.toml`, CI run of 8d8c46e): at most 0.358 LSB, against 0.5.

### Clock driver

![th_clkdrv layout](plots/th_clkdrv_layout.png)

`layout/th_clkdrv.tcl` draws the inverter chain in one row pair, the power-down gating beside the
input stage, and phi and phib on mirrored metal 3 spines of one width and length. The last two
stages have gate contacts at both ends of every finger and phib's stage 3 um fingers, since the
gate poly and contacts delayed phib's rise by 15 ps at ss_cold once the wiring's resistance was
extracted. Own row `clkdrv_lag`, phib's rise after phi's fall at the core's pins, 50 % crossings,
the extracted driver loaded by the extracted core (`signoff run signoff/th_clkdrv.toml`, CI run of
8d8c46e): 19.2 (tt), 30.5 (ss_cold), 25.4 (ss_hot) and 13.4 ps (ff_hot), above 0 and at most 40;
with the resistance of both cells extracted too (design run): 23.9, 37.6, 30.1 and 16.1 ps.

## Real-number model

`model/pam4_th_model.sv` models each analog cell by its equation, around the unchanged
calibration logic: the buffer's gain and compression, b(v) = G v (1 - k3 v^2), with its offset and
a one-step track settling; the DAC as one weight per bit; the core's pedestal as a line in the
tracked value t, p0 + p1 t, and the held value's memory of the previous symbol (alpha times its
step); the followers' gain and offset; and the comparator's switching threshold in each swap
state. The `model` bench takes every parameter from block simulations at the corner and compares
the model's four mean held levels with a transistor run of the same pattern at the reset trim. The
performance table gives the difference at the four corners (`model agreement`) and at 1.62 and
1.98 V at each of them (`model agreement supply`). The pedestal grows with the level: the
fitted p1 is 0.016 at tt and 0.0073 to 0.022 over the corners at both supplies, largest at ss,
1.98 V, -40 C (CI run of 40e5850). The fitted memory (the share of the last symbol's step left in
the held value) is 0.0024 at tt, -0.0033 at ss_cold, 0.0004 at ss_hot and 0.0049 at ff_hot: the
cross devices cancel the followers' drag within the track settling.

## Calibration logic timing

`flow/run.sh` takes th_cal through the stock OpenROAD flow on sky130hd at 100 MHz with a 5% derate
(sign-off run, `flow` bench): no route violation, worst setup slack 1.27 ns (ss, -40 C, on the bound of the asynchronous inputs into their first synchroniser stage; 2.31 ns flop to flop in a design run of the same flow), worst hold slack 0.14 ns (ff, on the release of the internal reset). sky130hd ships no 125 C Liberty: the slow corners are timed with
the nearest views, ss at 1.60 V and 100 C and ss at 1.60 V and -40 C (the slower of the two for
this logic), and the fast corner with ff at 1.95 V and -40 C. Timing at a 125 C junction is not
covered by a Liberty view; it lies 25 C beyond the hot one.

## Against the published 45 nm switched-capacitor PAM4 track-and-hold

"A switched-capacitor based track-and-hold amplifier suitable for PAM4 signaling in 45-nm CMOS"
(El Mokdad, Salameh, Atallah) samples a 1 GS/s PAM4 line at 200 MS/s with an open-loop NMOS switch,
a common-gate input buffer and source-follower output buffer, as pam4_th does. Its post-layout
figures (Sect. 6, Table 5, typical process, 27 to 85 C; Table 6) against pam4_th's sign-off run:

| | 45 nm switched capacitor (post-layout) | pam4_th (extracted cells, corners) |
|---|---|---|
| Bandwidth | small-signal 1.25 GHz; acquisition 2.2 to 4.05 GHz | track bandwidth (small signal, line to hold node) 1.37 to 2.33 GHz over the corners and -40 to 125 C |
| Droop | 402 to 426 uV/ns | 3.0 to 6.7 uV/ns at 125 C; the core alone 15.6 uV/ns worst |
| Power | 41 to 43 mW, 1.7 V and 3.1 V supplies | 22.1 mW at tt (comparator idle), 36.0 mW at ff 1.98 V 125 C, one 1.8 V supply |
| Offset calibration | none reported; pedestal error 27 to 38 mV | two swapped searches at every start-up and request, 0.772 us; 0.51 mV worst left over 30 mismatch samples at tt (model, sign-off run), 0.56 mV worst over 120 at all corners on transistors (`make mismatch` on 8d8c46e) |

Two differences in kind: pam4_th holds on MIM capacitors with half-size dummy switches where the
45 nm design holds on parasitic capacitance (hence its droop), and pam4_th trims its own offset at
every start-up and request, which the 45 nm design does not do.
