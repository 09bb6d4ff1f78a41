# pam4_th datasheet

pam4_th tracks the 100 ohm differential line while `clk` is high and holds it while `clk` is low.
The sample is taken as the switches open, one clock-driver delay (about 70 ps at tt) after `clk`
falls. The ADC samples `outp` and `outn` during the hold phase; the held levels sit near 1.1 V
common mode, and the differential gain from the pins to the output is close to one. At 100 MS/s and
1 GBd the switch opens ten symbols later each period, so a pattern whose length is prime to ten is
visited symbol by symbol in equivalent time.

At reset release, and on every `cal_req`, the block calibrates its differential offset with the
line idle and then raises `cal_done`. The trim code stays in force until the next calibration or
reset.

The figures on this page come from the first cut's sign-off run (schematic netlists with junction
areas and estimated wire loads), before the sampling core was drawn and before the comparator,
bias and core changes recorded in `doc/failures.md`. The figures of the current revision, with
the core extracted from its layout, are in the README's results table.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | in | line, AC-coupled by the PHY; terminated 100 ohm differential, common mode set inside |
| clk | in | 100 MHz CMOS sampling clock, 50% duty; also clocks the calibration logic |
| rst_n | in | active-low reset, asynchronous assert, synchronised release; release starts a calibration |
| cal_req | in | a rising edge starts or restarts a calibration |
| outp, outn | out | held differential output, PMOS source followers, each for a 500 fF ADC load |
| cal_done | out | low while a calibration runs, high when it has finished |
| trim[7:0] | out | the trim code in force, in half steps of 0.625 mV at the buffer output |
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

## Performance

Worst over the four corners (tt 1.8 V 27 C; ss 1.62 V -40 C; ss 1.62 V 125 C; ff 1.98 V 125 C)
unless a corner is named.

| Parameter | Value | Limit | Where |
|---|---|---|---|
| Track bandwidth, line to hold node | 1.48 GHz | at least 1.2 GHz | ss, 1.62 V, 125 C |
| Droop of a hold node | 15.8 uV/ns | at most 20 uV/ns | ff_hot |
| Ratio of level mismatch | 0.975 | at least 0.97 | ff_hot |
| Held eye over the PAM4 pattern | 110.4 mV at tt, 91.9 mV worst | at least 100 mV at tt, 80 mV | ff_hot |
| Calibration time from reset release | 0.772 us (78 clock cycles) | at most 1.5 us | every corner |
| Offset after calibration, fixed 22 mV mismatch | 0.76 mV | at most 4 mV | ff_hot |
| Power, comparator idle | 22.3 mW | at most 30 mW | tt |
| Hold SNR, 400 mVppd sine (a .noise estimate) | 58.8 dB | 58 dB (stretch) | ff_hot, 125 C |
| Input S11 to 1 GHz, 200 fF pads | -15.7 dB | -10 dB (stretch) | ff_hot |
| Bias start-up, within 5% after the ramp | 0.18 us | at most 2 us | ss_hot |

The ff_hot corner draws 36.3 mW; the power limit applies at tt only. The held levels at tt are
-193.5, -64.9, 66.1 and 196.6 mV.

## Calibration

The calibration waits for the bias (`bias_ok`, synchronised) and 16 settling cycles, then runs two
7-bit successive-approximation searches of four clock cycles a bit. The second search swaps the
comparator's inputs and inverts its decision, so the comparator's own offset cancels in the mean of
the two codes. Both searches run with the DAC's half-step cell on, so that each search's code marks
a bin whose centre is known. The final code is c1 + c2 + 2 in half steps, held at 255 at the top of
the range. At the bottom the lowest final code is 2, which leaves 1.25 mV of the range unused.

| Code | Offset added at the buffer output |
|---|---|
| 0 | -79.7 mV |
| 128 (reset) | +0.3 mV |
| 255 | +79.7 mV |

One code step is 0.625 mV at the buffer output (`dac_dc` in the sign-off run: 0.6255 mV at tt,
0.614 to 0.631 mV over the corners). It moves 0.03% between 1.62 and 1.98 V at tt (a design run of
`dac_dc` at both supplies), because the reference is a bandgap.

## Handshake with the PHY

- The PHY puts the line in electrical idle before it raises `cal_req`.
- `cal_req` stays high for at least 4 clock cycles.
- `cal_done` falls within 3 cycles of the rising edge of `cal_req`. The PHY ignores `cal_done` for
  4 cycles after raising `cal_req`, then waits for it to rise before it sends data again.
- A request during a calibration restarts it. A request within the last cycles of a calibration
  can let `cal_done` rise for one or two cycles before it falls; the 4-cycle rule hides this.
- Reset aborts a calibration and sets the code to 128.

These cases are checked by the self-checking logic bench (`tb/th_cal_tb.sv`).

## Power-up

Release `rst_n` only once vdd is in range: on a slow (1 ms) ramp `bias_ok` can rise while the
constant-gm current is still 6 to 26% under its final value, because that current grows with the
supply up to 1.8 V.

The pins' common mode settles through the PHY's coupling capacitors. In the power-up run
(`make runs`: 1 us ramp, rst_n at its end, 100 nF coupling capacitors, tt) the pins were at 0.56 V
when rst_n was released and at 0.67 V 1.55 us later, against 1.36 V at the operating point, which
gives a time constant of about 11 us. That calibration finished 0.88 us after the release with
code 162, six half steps from the code 168 that the same part reaches at its operating point.
A calibration is therefore valid only once the common mode has settled: release `rst_n`, or raise
`cal_req`, at least 55 us (five time constants) after the supply is in range with 100 nF coupling
capacitors, and in proportion for other values (0.55 us for each nF). This time comes from the
measured time constant; the run did not simulate the whole 55 us.

## Held levels

![Held output against the line level](plots/held_levels.png)

The held differential output at each sampling instant of the channel bench's 34 samples, against
the line's open-circuit level, at tt, ff_hot and ss_cold (schematic, the sign-off run; `make plots`
draws it from that run). The spread within a level is intersymbol interference from the previous
symbols through the 1.5 to 3 GHz track bandwidth.
