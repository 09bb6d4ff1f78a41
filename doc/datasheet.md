# pam4_th datasheet

pam4_th is a differential track-and-hold on SKY130 (sky130A, 1.8 V devices) for the eye-monitor ADC
of an automotive multi-gigabit Ethernet PHY. It tracks the 100 ohm line while `clk` is high and
holds it while `clk` is low; the sample is taken as the switches open, one clock-driver delay
after `clk` falls (0.21 ns at tt and 0.17 to 0.30 ns over the four corners, mid-supply points,
design runs of the `clkdrv` bench of `runs/runs.toml` with the schematic core as its load). The ADC samples `outp` and `outn` during the hold phase:
PMOS source followers near 1.1 V common mode, each for a 500 fF load. At 100 MS/s and 1 GBd the
switch opens ten symbols later each period, so a pattern whose length is prime to ten is visited
symbol by symbol in equivalent time.

At reset release, on every `cal_req` and at every wake from power-down, the block cancels its own
differential offset with the line idle, then raises `cal_done`. The trim code stays in force until
the next calibration or reset, power-down included.

Every figure on this page names the run that made it. "Sign-off run" is `signoff run
signoff/pam4_th.toml` inside `make test` (CI) on a clean clone of revision b10ee22 (2026-12-24), except the plots and
the paragraphs that name revision 481f5ef: the sampling core
(th_core) is its layout's extraction (capacitance), the other cells are schematic netlists with
junction areas and estimated wire loads, and the calibration logic is co-simulated in Icarus.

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
| tt 1.8 V 27 C | 4.68 uA | | 1.29 us | 1.366 V | 0.4 mV |
| ss 1.62 V -40 C | 3.92 uA | | 1.47 us | 1.230 V | 114 mV |
| ss 1.62 V 125 C | 3.94 uA | | 1.58 us | 1.231 V | 0.1 mV |
| ff 1.98 V 125 C | 18.9 uA | 11.9 uA | 1.23 us | 1.513 V | 0 mV |

The analog figures are from the `powerdown` bench (a transient of the whole pam4_th with `pd`
high and `clk` at 100 MHz, then `pd`'s fall with the line idle through 100 nF), in the sign-off
run; th_core is extracted, the other cells are schematics. The logic draws nothing in that
transient: its current is an estimate from OpenROAD's power report on the routed block with `pd`
high, at the flow's fast Liberty (ff 1.95 V 100 C, scaled to 1.98 V), with the charge of `clk`'s
own net added; sky130hd has no 125 C view, so leakage at 125 C is above it. Own rows hold the
analog current at 36 uA and the logic's at 14 uA, within the 50 uA budget of the whole IP. At ff,
125 C the clock driver's off devices take 10.8 uA of the analog total and the buffer 4.6 uA
(`pd_cells`, each cell on its own supply).

A calibration right after wake meets the pins still at their power-down level, since the coupling
capacitors hold them for tens of microseconds. The `wake_cm` bench gives the error this leaves:
the step of the pins' common mode at wake (-38 to +29 mV over the corners) times the held
output's sensitivity to that common mode, at most 0.03 mV at the corners and 0.32 mV over 16
mismatch samples at tt (own rows, at most 2 mV).

## Performance

The table below is the output of `python3 doc/datasheet_table.py` on the sign-off run, pasted in.
Least, typical and greatest are over the four locked corners (tt 1.8 V 27 C; ss 1.62 V -40 C;
ss 1.62 V 125 C, res and cap high; ff 1.98 V 125 C, res and cap low) and, where a row asks, -40,
27 and 125 C at each; typical is the tt value, or the median sample for a mismatch row (30 or 16
fixed-seed samples at tt). "Kind" says whether the limit is the specification's (locked), the
project's own, or a stretch row that gates nothing.

| Row | Limit | Least | Typical | Greatest | Worst at | Simulated | Kind |
|---|---|---|---|---|---|---|---|
| track bw | ≥ 1.2 GHz | 1.421 | 1.971 | 2.554 | ss_cold temp=125 | extracted core | locked |
| offset residual | ≤ 4 mV | 0.01583 | 0.1949 | 0.4692 | tt sample 6 | model with th_cal, from extracted-core runs | locked |
| droop | ≤ 20 uV/ns | 0.88 | 7.72 | 10.24 | ff_hot temp=125 | extracted core | locked |
| rlm | ≥ 0.97 | 0.9858 | 0.9963 | 0.9991 | ss_cold | extracted core, logic co-simulated | locked |
| cal time | ≤ 1.5 us | 0.7721 | 0.7722 | 0.7722 | ss_cold | extracted core, logic co-simulated | locked |
| power | ≤ 30 mW | 21.74 | 21.74 | 21.74 | tt | extracted core, logic co-simulated | locked |
| model agreement | ≤ 5 mV | 3.003 | 3.828 | 3.828 | tt | model against extracted core | locked |
| offset before cal | ≤ 80 mV | 0.05931 | 5.025 | 21.56 | tt sample 3 | model with th_cal, from extracted-core runs | stretch |
| hold snr | ≥ 58 dB | 59.86 | 59.87 | 59.98 | ff_hot temp=125 | extracted core | stretch |
| s11 | ≤ -10 dB | -19.64 | -19.64 | -15.68 | ff_hot | extracted core | stretch |
| function tt | ≥ 100 mV | 124.1 | 124.1 | 124.1 | tt | extracted core, logic co-simulated | locked |
| function | ≥ 80 mV | 108.6 | 124.1 | 128.6 | ff_hot | extracted core, logic co-simulated | locked |
| stability | ≥ 60 deg | 74.94 | 79.33 | 82.79 | ff_hot temp=-40 | schematic | locked |
| startup | ≤ 2 us | 0.1806 | 0.252 | 0.4733 | ss_hot | schematic | locked |
| logic bench | ≤ 0 | 0 | 0 | 0 | tt | Icarus | locked |
| logic reset | ≤ 0 | 0 | 0 | 0 | tt | Icarus | locked |
| logic route | ≤ 0 | 0 | 0 | 0 | tt | OpenROAD, sky130hd | locked |
| logic setup | ≥ 0 ns | 0.5243 | 0.5243 | 0.5243 | tt | OpenROAD, sky130hd | locked |
| logic hold | ≥ 0 ns | 0.0803 | 0.0803 | 0.0803 | tt | OpenROAD, sky130hd | locked |
| cg saturation | ≥ 0 mV | 29.34 | 529.4 | 823.2 | ff_hot vdd=1.62 | schematic | own |
| dac range | ≥ 72 mV | 78.53 | 80.05 | 80.05 | ss_hot | schematic | own |
| comp idle | ≤ 10 uW | 0.01294 | 0.019 | 2.861 | ff_hot | schematic | own |
| held memory | ≤ 4 mV | 0.996 | 0.996 | 2.405 | ss_cold | extracted core, logic co-simulated | own |
| pd current | ≤ 36 uA | 3.922 | 4.682 | 18.9 | ff_hot | extracted core, logic co-simulated | own |
| pd cells | ≤ 36 uA | 2.985 | 3.616 | 17.41 | ff_hot | extracted core | own |
| logic pd current | ≤ 14 uA | 11.91 | 11.91 | 11.91 | tt | OpenROAD, sky130hd | own |
| wake time | ≤ 3 us | 1.232 | 1.292 | 1.582 | ss_hot | extracted core, logic co-simulated | own |
| wake cm | ≤ 2 mV | 0.0005492 | 0.001639 | 0.02943 | ff_hot | extracted core | own |
| bias ok current | ≤ 0.1 | 6.841e-05 | 6.841e-05 | 0.0008088 | ss_hot | schematic | own |
| bias ok by 1v62 | ≤ 1.62 V | 1.499 | 1.518 | 1.522 | ss_cold | schematic | own |
| bias ok once | ≥ 1 and ≤ 1 | 1 | 1 | 1 | tt | schematic | own |
| bias ok dip | ≥ 1 | 1 | 1 | 1 | tt | schematic | own |
| comp swap | ≤ 1 mV | 0 | 0.03125 | 0.09375 | tt sample 5 | schematic | own |
| calibration residual | ≤ 4 mV | 0.01987 | 0.22 | 0.4167 | tt sample 25 | extracted core, logic co-simulated | own |
| model residual agreement | ≤ 1 mV | 0.00404 | 0.07855 | 0.2065 | tt sample 12 | extracted core against the model | own |
| calibration mismatch time | ≤ 1.5 us | 0.7722 | 0.7722 | 0.7722 | tt sample 21 | extracted core, logic co-simulated | own |
| bias states | ≥ 1 and ≤ 1 | 1 | 1 | 1 | tt sample 1 | schematic | own |
| bias start | ≥ 0.95 | 1 | 1 | 1 | tt sample 1 | schematic | own |
| bias ok start | ≤ 0 | 0 | 0 | 0 | tt sample 1 | schematic | own |
| bias ok trip | ≥ 0.4 and ≤ 0.9 | 0.6056 | 0.6935 | 0.7321 | tt sample 8 | schematic | own |
| bias ok supply | ≥ 20 mV | 257.1 | 287.2 | 302.1 | tt sample 7 | schematic | own |
| wake cm mismatch | ≤ 2 mV | 0.002286 | 0.1227 | 0.3228 | tt sample 12 | extracted core | own |
| bias ok current mismatch | ≤ 0.1 | 6.413e-05 | 7.073e-05 | 9.658e-05 | tt sample 10 | schematic | own |
| bias ok by 1v62 mismatch | ≤ 1.62 V | 1.501 | 1.518 | 1.545 | tt sample 7 | schematic | own |
| bias ok once mismatch | ≥ 1 and ≤ 1 | 1 | 1 | 1 | tt sample 1 | schematic | own |
| bias ok dip mismatch | ≥ 1 | 1 | 1 | 1 | tt sample 1 | schematic | own |

Rows of this run beyond the table: power at the other corners 13.1 mW (ss_cold), 16.6 mW (ss_hot)
and 35.3 mW (ff_hot), where the specification sets no limit; held levels at tt -187.17, -62.07,
63.52 and 188.82 mV; `held_memory` 1.00 (tt), 2.41 (ss_cold), 1.98 (ss_hot) and 1.03 mV (ff_hot).

## Calibration

The calibration waits for the bias (`bias_ok`, synchronised) and 16 settling cycles, then runs two
7-bit successive-approximation searches of four clock cycles a bit. The second search swaps the
comparator's inputs and inverts its decision, so the comparator's own offset cancels in the mean of
the two codes. Both searches run with the DAC's half-step cell on, so each search's code marks a
bin whose centre is known. The final code is c1 + c2 + 2 in half steps, held at 255 at the top of
the range. The comparator is strobed at the end of each hold, where the ADC reads, behind PMOS swap
switches and kickback capacitors that present the same devices in both swap states.

One code step is 0.625 mV at the buffer output at tt (`dac_dc`, sign-off run: 0.6256 mV at tt, 0.617 to 0.629 mV over the corners, DNL at most 0.065 LSB without mismatch), and
the trim range is at least 78.7 mV at every corner (own row `dac_range`, at least 72 mV).
The reference of the DAC is a bandgap voltage across a poly resistor of the buffer's load type, so
the step follows the load resistors over process and temperature.

![Offset after calibration over the mismatch samples](plots/residual.png)

`offset_mc`, sign-off run of 481f5ef, 30 fixed-seed mismatch samples at tt: the held offset before
calibration (from the model), after calibration on transistors, and after calibration in the
real-number model with th_cal, fed with that sample's in-situ switching thresholds and DAC
weights. `make mismatch` ran the same bench with 30 samples at every corner (`doc/review.md`).

## Held levels and track transfer

![Held output against the line level](plots/held_levels.png)

The held differential output at each of the channel bench's 34 sampling instants, against the
line's open-circuit level, at four corners (extracted core, sign-off run of 481f5ef; three corners shifted
sideways by 12 or 24 mV for legibility). The spread within a level is the memory of earlier symbols (own row
`held_memory`, at most 4 mV), 2.34 mV worst at ss, 125 C.

![Track transfer](plots/transfer.png)

The differential transfer from the line to the hold nodes in track, normalised at 10 MHz, at each
corner's own temperature (`ac`, extracted core, sign-off run of 481f5ef). The dotted line marks the 1.2 GHz
limit.

## Drawn core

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
the extracted core alone 10.48 uV/ns worst (at most 20), and own row `hold_feedthrough` (a 400 mV
differential step of tp - tn about 0.25 ns after the opening, the held differential read 3 ns
after it) 0.0073% at tt, 0.0054 to 0.0097% at the other corners, against 0.1% (b10ee22). Eight mismatch
samples at each of tt and ss_cold (design run) gave at most 0.0148%.

## Real-number model

`model/pam4_th_model.sv` models each analog cell by its equation, around the unchanged
calibration logic: the buffer's gain and compression, b(v) = G v (1 - k3 v^2), with its offset and
a one-step track settling; the DAC as one weight per bit; the core's pedestal and the held value's
memory of the previous symbol (alpha times its step); the followers' gain and offset; and the
comparator's switching threshold in each swap state. The `model` bench takes every parameter from
block simulations at the corner and compares the model's four mean held levels with a transistor
run of the same pattern at the reset trim: 3.83 mV at tt, 3.67 at ss_cold, 3.00 at ss_hot and 3.63 at ff_hot in the sign-off run (row `model_agreement`, at most 5 mV). The
pedestal's dependence on the level (12.3 mV/V at tt, 12.9 to 19.5 mV/V at the other corners) is
not in the model's equations, and is most of that difference. The fitted memory (the share of the
last symbol's step left in the held value) is 0.0024 at tt, -0.0039 at ss_cold, -0.0012 at ss_hot
and 0.0038 at ff_hot: the cross devices cancel the followers' drag within the track settling.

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

| | 45 nm switched capacitor (post-layout) | pam4_th (extracted core, corners) |
|---|---|---|
| Bandwidth | small-signal 1.25 GHz; acquisition 2.2 to 4.05 GHz | track bandwidth (small signal, line to hold node) 1.42 to 2.56 GHz over the corners and -40 to 125 C |
| Droop | 402 to 426 uV/ns | 1.6 to 8.5 uV/ns at 125 C; the core alone 10.5 uV/ns worst |
| Power | 41 to 43 mW, 1.7 V and 3.1 V supplies | 22.2 mW at tt (comparator idle), 36.1 mW at ff 1.98 V 125 C, one 1.8 V supply |
| Offset calibration | none reported; pedestal error 27 to 38 mV | two swapped searches at every start-up and request, 0.772 us; 0.47 mV worst left over 30 mismatch samples at tt (model, sign-off run of b10ee22), 0.74 mV over 120 at all corners on transistors (`make mismatch` on 1b2e628) |

Two differences in kind: pam4_th holds on MIM capacitors with half-size dummy switches where the
45 nm design holds on parasitic capacitance (hence its droop), and pam4_th trims its own offset at
every start-up and request, which the 45 nm design does not do.
