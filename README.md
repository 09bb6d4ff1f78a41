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

The sampling core (th_core) is simulated from the extraction of its drawn layout (capacitance
only); the other cells are schematic netlists with junction areas, with estimated wire loads on
the routes between the cells. The run is `make test` (CI, `.ci/run`) on a clean clone of revision
b10ee22, 2026-12-24: `signoff/th_core.toml` ends SIGNOFF PASS (DRC zero in both decks, LVS match,
droop of the extracted core alone 10.48 uV/ns worst against 20, hold feedthrough 0.0097% worst
against 0.1%), and
`signoff/pam4_th.toml` ends SIGNOFF PASS. Corners are the four locked ones (tt 1.8 V 27 C; ss 1.62 V
-40 C; ss 1.62 V 125 C; ff 1.98 V 125 C) and, where a row asks, -40, 27 and 125 C of each; mismatch
rows run 30 (offset_mc) or 16 fixed-seed samples at tt. "Worst" is the worst corner's or sample's
figure. The run took 23 minutes on 8 cores and 149 CPU-minutes (the `user` of `time .ci/run`),
against the 180 of the CI budget; a `make mismatch` run shared the machine at low priority. Each
bench's share, from its run folders' times in that run (seconds of simulation, summed over its
runs, inflated by the shared machine): offset_mc 3129, channel 1352, powerdown 890, startup 663,
inbuf_dc 599, model 553, wake_cm 318, comp 249, dac_dc 212, droop 177, flow 141, ac 36, pd_cells
10, stability 10, noise 6.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Track bandwidth, line to hold node | at least 1.2 GHz | 1.421 GHz | ss, 125 C | met, extracted core |
| Residual offset after calibration (model with th_cal, 30 samples) | at most 4 mV | 0.469 mV | tt | met, model fed from extracted-core runs |
| Droop of each hold node | at most 20 uV/ns | 10.24 uV/ns | ff, 125 C | met, extracted core |
| Ratio of level mismatch | at least 0.97 | 0.9858 | ss_cold | met, extracted core, co-simulated logic |
| Calibration time from reset | at most 1.5 us | 0.772 us | ss_cold | met, extracted core, co-simulated logic |
| Power, comparator idle | at most 30 mW | 21.74 mW | tt | met, extracted core |
| Model agreement, four held levels | at most 5 mV | 3.83 mV | tt | met, model against extracted core |
| Held eye at tt | at least 100 mV | 124.2 mV | tt | met, extracted core, co-simulated logic |
| Held eye, every corner | at least 80 mV | 108.6 mV | ff_hot | met, extracted core, co-simulated logic |
| Bias start-up to 5% | at most 2 us | 0.473 us | ss_hot | met, schematic |
| Bias loop phase margin | at least 60 deg | 74.9 deg | ff_hot, -40 C | met, schematic |
| Logic bench failures (through the model) | 0 | 0 | Icarus | met |
| Unknown outputs after reset | 0 | 0 | Icarus | met |
| Logic route violations; setup and hold slack | 0; at least 0 ns | 0; 0.52 ns; 0.08 ns | OpenROAD, sky130hd, slow and fast | met (no 125 C Liberty: see the datasheet) |
| Offset before calibration (stretch, 30 samples) | at most 80 mV | 21.6 mV | tt | met, model |
| Hold SNR (stretch, a .noise estimate) | at least 58 dB | 59.86 dB | ff_hot, 125 C | met, extracted core |
| Input S11 to 1 GHz (stretch) | at most -10 dB | -15.68 dB | ff_hot | met, extracted core |
| CG pair saturation margin (own row) | at least 0 mV | 29.3 mV | ff, 1.62 V, 125 C | met, schematic |
| Trim range (own row) | at least 72 mV | 78.53 mV | ss_hot | met, schematic |
| Comparator idle power (own row) | at most 10 uW | 2.86 uW | ff_hot | met, schematic |
| Held memory, isi_mv (own row) | at most 4 mV | 2.41 mV | ss_cold | met, extracted core, co-simulated logic |
| Hold feedthrough of the core alone (own row, th_core) | at most 0.1% | 0.0097% | ss_hot | met, extracted core |
| Power-down current, analog cells and kit buffers, clk running (own row) | at most 36 uA | 18.9 uA | ff_hot | met, extracted core |
| Power-down current, analog cells at DC (own row) | at most 36 uA | 17.4 uA | ff_hot | met, schematic |
| Power-down current of the logic (own row, an estimate) | at most 14 uA | 11.9 uA | OpenROAD power report, ff 1.95 V 100 C | met |
| pd's fall to cal_done (own row) | at most 3 us | 1.58 us | ss_hot | met, extracted core, co-simulated logic |
| Offset error of a calibration right after wake (own row; 16 samples) | at most 2 mV | 0.029 mV; 0.32 mV | ff_hot; tt | met, extracted core |
| bias_ok: current error at its rise, supply at its rise, rises per ramp, dip (own rows; 16 samples) | at most 0.1; at most 1.62 V; 1; 1 | 0.0008; 1.522 V (1.545 V); 1; 1 | every corner; tt | met, schematic |
| Swap error of the comparator, 16 samples (own row) | at most 1 mV | 0.094 mV | tt | met, schematic |
| Transistor residual after calibration, 30 samples (own row) | at most 4 mV | 0.417 mV | tt | met, extracted core, co-simulated logic |
| Transistor against model after calibration, 30 samples (own row) | at most 1 mV | 0.207 mV | tt | met |
| Calibration time, 30 samples (own row) | at most 1.5 us | 0.772 us | tt | met, extracted core, co-simulated logic |
| V/R reference: one stable state, full start, bias_ok, 16 samples (own rows) | see `signoff/pam4_th.toml` | 1 state; 1.000 of final; bias_ok in every start; trip 0.61 to 0.73; supply margin 257 mV | tt | met, schematic |

The planted faults, each rerun in that run and each caught: `switch_narrow` (switches a third of
their width, in schematic and layout: `track_bw`), `phib_wrong_stage` (the dummies' clock taken
from the wrong inverter: `model_agreement`, 10.2 to 14.0 mV), `swap_not_inverted` (logic:
`logic_bench`), `pu_switch_on` (the R_pu switches' gates on vss, so R_pu and R_L conduct in
power-down: `pd_cells`, 1992 to 3193 uA), and on the drawn core `cross_gate_swapped` (LVS) and
`cancel_own_input` (the cancellation strips on each hold node's own input: `hold_feedthrough`,
1.22 to 1.33%).
`make mismatch` on 1b2e628, the same circuits (30 fixed-seed samples of offset_mc, startup, comp and
wake_cm at every corner, extracted core, 51 minutes on 7 workers), met every mismatch row in all 120
samples: transistor residual at most 0.736 mV, comparator swap error at most 0.125 mV, bias_ok high
by 1.550 V, wake common-mode error at most 0.74 mV (`doc/review.md`). Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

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
| `layout/` | Magic Tcl scripts of the drawn cells (th_inbuf, th_dac, th_clkdrv, th_core), the finger merge of their extractions and the script of their plots |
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
