# pam4_th

pam4_th is a differential track-and-hold on SKY130 (sky130A, 1.8 V devices) that feeds the
eye-monitor ADC of an automotive multi-gigabit Ethernet PHY. It samples a 1 GBd PAM4 line in
equivalent time at 100 MS/s, and it cancels its own differential offset at every start-up, on
request and at every wake from power-down, while the PHY holds the line in electrical idle.
Between eye scans `pd` turns it off to a few microamps, with the trim kept and the pins held near
their running common mode, so the calibration right after wake is valid.

The sampling core is an open-loop pair of nfet_01v8_lvt switches onto cap_mim_m3_1 hold
capacitors. Half-size dummy switches, shorted across the hold node and driven by the inverted
clock, take back the switch's channel charge, as in "A switched-capacitor based track-and-hold
amplifier suitable for PAM4 signaling in 45-nm CMOS" (El Mokdad, Salameh, Atallah; Sect. 4 and
Sect. 5.3). Each hold node also carries the gate of an inverted PMOS whose channel sits on the
other side's output: as the followers settle after the opening, its charge cancels the drag of the
follower's own gate capacitance on the held value. In the layout, a row of bare strips beside the
switches couples each hold node to the other input as strongly as the off switch's strips couple
it to its own, so a line step in hold reaches both sides of the held differential alike. Offset calibration is our own addition: a trim
DAC at the buffer's outputs, a StrongARM comparator strobed at the end of hold, behind PMOS swap
switches and kickback capacitors, and two successive-approximation searches with the comparator's
inputs swapped.

```
 inp ─[pad]─┐                                   ┌───────────── th_core ──────────────┐
            ├─ th_inbuf ── tp ──┬──── switch ── hp ─ Chold, dummy on phib, PMOS follower ─ outp ─ 500 fF ADC
 inn ─[pad]─┘  PMOS common gate  │  tn ─ switch ── hn ─ Chold, dummy on phib, PMOS follower ─ outn ─ 500 fF ADC
               100 ohm termination│     │ (phi)    └─────────────────────────────────────┘    │
                         th_dac ──┴─────┘ 7 bits + half step, PMOS current steering          │
                           ▲ trim[7:0]                                                        │
 clk ─ th_clkdrv ─ phi, phib           th_comp: swap switches, StrongARM, SR latch ◄──────────┘
  │                                        │ comp_q           ▲ comp_en, swap
  └─ th_cal (SystemVerilog, Icarus in d_cosim) ◄── bias_ok ── th_bias: constant gm, bandgap V/R, start-up
        ▲ rst_n, cal_req, pd     ──► cal_done, trim[7:0]
```

The leaf cells are xschem schematics, the level above is the hand-written SPICE subcircuit
`spice/pam4_th.spice`, and the calibration logic is `rtl/th_cal.sv`. In simulation the logic runs
in Icarus through ngspice's d_cosim, behind bridges with 100 ps edges and kit standard-cell
buffers, so every analog cell sees a real driver. A real-number SystemVerilog model
(`model/pam4_th_model.sv`, one module per analog cell around the same th_cal) carries the logic's
self-checking bench and the offset row: its parameters come from block simulations (`model`
bench) or, per mismatch sample, from one transistor calibration of the whole pam4_th (`offset_mc`
bench). The logic also goes through the stock OpenROAD flow on sky130hd (`flow/`). The datasheet
is `doc/datasheet.md`.

## Results

Four cells are drawn and simulated from their layouts' extractions (capacitance only, parallel
fingers merged): the input buffer (th_inbuf), the trim DAC (th_dac), the clock driver (th_clkdrv)
and the sampling core (th_core). The comparator (th_comp) and the bias (th_bias) are schematic
netlists with junction areas, and the routes between the cells are estimated loads
(`spice/th_routes.spice`). The run is `make test` (CI, `.ci/run`) on a clean clone of revision
8d8c46e, 2026-12-25: each drawn cell's own configuration ends SIGNOFF PASS (DRC zero, LVS match
and its own row: `inbuf_gain` 0.971 to 1.072, `dac_carry` at most 0.358 LSB over 16 mismatch
samples, `clkdrv_lag` 13.4 to 30.5 ps, th_core's droop 15.6 uV/ns worst and `hold_feedthrough`
0.040% worst), and `signoff/pam4_th.toml` ends SIGNOFF PASS. Corners are the four locked ones (tt
1.8 V 27 C; ss 1.62 V -40 C; ss 1.62 V 125 C; ff 1.98 V 125 C) and, where a row asks, -40, 27 and
125 C or 1.62 and 1.98 V of each; mismatch rows run 30 (offset_mc) or 16 fixed-seed samples at
tt. "Worst" is the worst corner's or sample's figure. The run took 15.6 minutes on 8 cores and 92 CPU-minutes (the
user and system time of `time .ci/run`), against the 180 of the CI budget; a `make mismatch` run
shared the machine at low priority. Revision 77aa3a3 (the layout scripts' shared
procedures moved to `layout/common/draw.tcl`, the merged extractions unchanged) ran the same CI on
a clean clone: SIGNOFF PASS on every configuration, the datasheet table unchanged, 11.8 minutes
and 82 CPU-minutes on an otherwise idle machine. Revision 40e5850 (the model's pedestal as a line
in the tracked value, and own row `model_agreement_supply`) ran it again on a clean clone: SIGNOFF
PASS on every configuration, 17.2 minutes and 121 CPU-minutes on an otherwise idle machine, of
which the model bench's twelve runs took 946 s (first to last file write in each run folder). The
two model rows below are from that run, and every other row of the datasheet table came out as in
the 8d8c46e run. Each bench's share in the 8d8c46e run, in seconds of simulation
summed over its runs (from each run folder's first file's creation to its last write; each run is
one ngspice or Icarus process): offset_mc 1993, channel 947, startup 680, powerdown 525, model
393, inbuf_dc 373, dac_dc 273, comp 195, wake_cm 166, flow 147, droop 83, ac 26, stability 10,
pd_cells 6, noise 5; the cells' own configurations took 23 (th_inbuf), 90 (th_dac), 38 (th_clkdrv)
and 61 (th_core) seconds of wall time for all their checks.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Track bandwidth, line to hold node | at least 1.2 GHz | 1.370 GHz | ss, 1.62 V, 125 C | met, extracted cells |
| Residual offset after calibration (model with th_cal, 30 samples) | at most 4 mV | 0.514 mV | tt | met, model fed from extracted-cell runs |
| Droop of each hold node | at most 20 uV/ns | 6.68 uV/ns | ff, 125 C | met, extracted cells |
| Ratio of level mismatch | at least 0.97 | 0.9826 | ss_cold | met, extracted cells, co-simulated logic |
| Calibration time from reset | at most 1.5 us | 0.772 us | ss_cold | met, extracted cells, co-simulated logic |
| Power, comparator idle | at most 30 mW | 22.11 mW | tt | met, extracted cells |
| Model agreement, four held levels | at most 5 mV | 0.845 mV | ff_hot | met, model against extracted cells |
| Held eye at tt | at least 100 mV | 128.2 mV | tt | met, extracted cells, co-simulated logic |
| Held eye, every corner | at least 80 mV | 112.3 mV | ff_hot | met, extracted cells, co-simulated logic |
| Bias start-up to 5% | at most 2 us | 0.453 us | ss_hot | met, schematic bias, extracted DAC |
| Bias loop phase margin | at least 60 deg | 74.9 deg | ff_hot, -40 C | met, schematic |
| Logic bench failures (through the model) | 0 | 0 | Icarus | met |
| Unknown outputs after reset | 0 | 0 | Icarus | met |
| Logic route violations; setup and hold slack | 0; at least 0 ns | 0; 0.53 ns; 0.06 ns | OpenROAD, sky130hd, slow and fast | met (no 125 C Liberty: see the datasheet) |
| Offset before calibration (stretch, 30 samples) | at most 80 mV | 16.1 mV | tt | met, model |
| Hold SNR (stretch, a .noise estimate) | at least 58 dB | 59.60 dB | ff_hot, 125 C | not met at the outputs; 59.60 dB is the noise sampled at the hold nodes, without the output followers' noise on the 500 fF loads |
| Input S11 to 1 GHz (stretch) | at most -10 dB | -14.66 dB | ff_hot | met, extracted cells |
| CG pair saturation margin (own row) | at least 0 mV | 46.0 mV | ff, 1.62 V, 125 C | met, extracted buffer and DAC |
| Model agreement at 1.62 and 1.98 V at each corner (own row) | at most 5 mV | 1.48 mV | tt, 1.98 V | met, model against extracted cells |
| Trim range (own row) | at least 72 mV | 74.3 mV | ss_cold | met, extracted DAC |
| Comparator idle power (own row) | at most 10 uW | 2.86 uW | ff_hot | met, schematic |
| Held memory, isi_mv (own row) | at most 4 mV | 2.53 mV | ss_cold | met, extracted cells, co-simulated logic |
| Buffer gain, pins to tp - tn (own row, th_inbuf) | 0.85 to 1.15 | 0.971 | ss_hot | met, extracted buffer and core |
| DAC mid-scale carry step, 16 samples (own row, th_dac) | at most 0.5 LSB | 0.358 LSB | tt | met, extracted DAC |
| phib's rise after phi's fall (own row, th_clkdrv) | 0 to 40 ps | 30.5 ps | ss_cold | met, extracted driver and core |
| Droop of the core alone (th_core) | at most 20 uV/ns | 15.6 uV/ns | ff_hot, 125 C | met, extracted core |
| Hold feedthrough of the core alone (own row, th_core) | at most 0.1% | 0.040% | ss_cold | met, extracted core |
| Power-down current, analog cells and kit buffers, clk running (own row) | at most 36 uA | 18.7 uA | ff_hot | met, extracted cells |
| Power-down current, analog cells at DC (own row) | at most 36 uA | 17.2 uA | ff_hot | met, extracted cells |
| Power-down current of the logic (own row, an estimate) | at most 14 uA | 11.5 uA | OpenROAD power report, ff 1.95 V 100 C | met |
| pd's fall to cal_done (own row) | at most 3 us | 1.58 us | ss_hot | met, extracted cells, co-simulated logic |
| Offset error of a calibration right after wake (own row; 16 samples) | at most 2 mV | 0.0016 mV; 0.47 mV | tt; tt | met, extracted cells |
| bias_ok: current error at its rise, supply at its rise, rises per ramp, dip (own rows; 16 samples) | at most 0.1; at most 1.62 V; 1; 1 | 0.0006; 1.521 V (1.544 V); 1; 1 | every corner; tt | met, schematic bias |
| Swap error of the comparator, 16 samples (own row) | at most 1 mV | 0.094 mV | tt | met, schematic |
| Transistor residual after calibration, 30 samples (own row) | at most 4 mV | 0.489 mV | tt | met, extracted cells, co-simulated logic |
| Transistor against model after calibration, 30 samples (own row) | at most 1 mV | 0.164 mV | tt | met |
| Calibration time, 30 samples (own row) | at most 1.5 us | 0.772 us | tt | met, extracted cells, co-simulated logic |
| V/R reference: one stable state, full start, bias_ok, 16 samples (own rows) | see `signoff/pam4_th.toml` | 1 state; 1.000 of final; bias_ok in every start; trip 0.61 to 0.73; supply margin 257 mV | tt | met, schematic bias |

The planted faults, each rerun in that run and each caught: in pam4_th, `switch_narrow`
(switches a third of their width, in schematic and layout: `track_bw` 1.024 GHz), `pu_switch_on`
(the R_pu switches' gates on vss in schematic and layout, so R_pu and R_L conduct in power-down:
`pd_cells`, 2007 to 3223 uA) and `swap_not_inverted` (logic: `logic_bench`); in the cells' own
configurations `dac_unit_wrong_bit` (a unit of bit 6 drawn on bit 5's track: LVS), `phib_wrong_stage`
(the phib inverter's gates on the wrong stage in the schematic: LVS against the drawn driver),
`cross_gate_swapped` (LVS) and `cancel_own_input` (the cancellation strips on each hold node's own
input: `hold_feedthrough`, 1.18 to 1.28%).
`make mismatch` on 8d8c46e, the same circuits (30 fixed-seed samples of offset_mc, startup, comp and
wake_cm at every corner, the four drawn cells extracted, 55 minutes on 4 workers, 175 CPU-minutes),
met every mismatch row in all 120 samples: transistor residual at most 0.565 mV, model residual
at most 0.514 mV and their difference at most 0.242 mV, comparator swap error at most 0.125 mV,
bias_ok high by 1.550 V, wake common-mode error at most 0.59 mV. The DAC's mid-scale carry step,
fitted from each sample's trial outputs, is off its nominal by -0.23 to -0.36 LSB on average and
0.15 to 0.19 LSB sigma, worst -0.70 LSB, 16 of 120 samples beyond the plan's 0.5 LSB
(`dac_dnl_mismatch` in `signoff/pending`; `doc/review.md`). Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

## Build and test

The project needs the tools of this machine image: `signoff` (the project's sign-off command;
only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed
is on the pending list), ngspice 45 with XSPICE d_cosim and its ivlng.so, xschem, Icarus Verilog
13, Magic, Netgen and KLayout (layout, DRC and LVS), OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME` (the logic's flow), Tcl, Python 3, and sky130A under `$PDK_ROOT`.

```
make        # netlist the cells, draw and extract the drawn cells, compile the logic and the model, run the channel at tt
make test   # what CI runs: build, measurement and logic tests, pending list, signoff run
```

Longer runs are make targets whose results are recorded in `doc/review.md`: `make runs`
(headroom, supply step, power-up), `make crossings` (each block's shortest bench where the ranges
cross: ss at 1.98 V and -40 C, ff at 1.62 V and 125 C, passives high and low with tt transistors)
and `make mismatch` (30 fixed-seed samples of offset_mc, start-up and comparator benches at every
corner). `make layout` draws the four drawn cells (`layout/th_*.tcl`) into `build/layout/`, and `make
merged` writes their extractions with parallel fingers merged (`layout/merge_fingers.py`) into
`build/merged/`;
`make plots` draws the datasheet's plots from the last sign-off run (gnuplot).

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, kept in xschem; `th_dac.sch`, a regular array, is typed out by `th_dac_gen.tcl` |
| `layout/` | Magic Tcl scripts of the drawn cells (th_inbuf, th_dac, th_clkdrv, th_core), the drawing primitives three of them share (`common/draw.tcl`, not a cell), the finger merge of their extractions and the script of their plots |
| `spice/` | the level above, `pam4_th.spice` (cells, logic, bridges and kit buffers), and `th_routes.spice`, the estimated loads of the routes between the cells |
| `rtl/th_cal.sv` | calibration logic |
| `model/` | real-number model of pam4_th (one module per analog cell, around th_cal) and its runner |
| `tb/` | self-checking logic bench (through the model) and reset test |
| `flow/` | the logic through the stock OpenROAD flow on sky130hd: configuration, constraints, script, and the power-down current estimate from its power report |
| `benches/` | ngspice decks of the sign-off rows, the model and offset_mc command benches, the held-level measurement |
| `runs/` | decks run outside the rows, with their configuration |
| `signoff/` | the configurations (the channel, kind models; each drawn cell, kind analog), the locked limits and the pending list |
| `tests/` | measurement tests and their cases, planted faults |
| `doc/` | datasheet and its plots, design failures, review status, design review |
