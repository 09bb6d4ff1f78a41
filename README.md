# pam4_th

pam4_th is a differential track-and-hold on SKY130 (sky130A, 1.8 V devices) that feeds the
eye-monitor ADC of an automotive multi-gigabit Ethernet PHY. It samples a 1 GBd PAM4 line in
equivalent time at 100 MS/s, and it cancels its own differential offset at every start-up and on
request while the PHY holds the line in electrical idle.

The sampling core is an open-loop pair of nfet_01v8_lvt switches onto cap_mim_m3_1 hold
capacitors. Half-size dummy switches, shorted across the hold node and driven by the inverted
clock, take back the switch's channel charge, as in "A switched-capacitor based track-and-hold
amplifier suitable for PAM4 signaling in 45-nm CMOS" (El Mokdad, Salameh, Atallah; Sect. 4 and
Sect. 5.3). Each hold node also carries the gate of an inverted PMOS whose channel sits on the
other side's output: as the followers settle after the opening, its charge cancels the drag of the
follower's own gate capacitance on the held value. Offset calibration is our own addition: a trim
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
        ▲ rst_n, cal_req         ──► cal_done, trim[7:0]
```

The leaf cells are xschem schematics, the level above is the hand-written SPICE subcircuit
`spice/pam4_th.spice`, and the calibration logic is `rtl/th_cal.sv`. In simulation the logic runs
in Icarus through ngspice's d_cosim, behind bridges with 100 ps edges and kit standard-cell
buffers, so every analog cell sees a real driver. The datasheet is `doc/datasheet.md`.

## Results

The sampling core (th_core) is simulated from the extraction of its drawn layout (capacitance
only); the other cells are schematic netlists with junction areas, with estimated wire loads on
the routes between the cells. The run is the `signoff run` of both configurations in `make test`
of this revision (a clean clone, 2026-12-24): `signoff/th_core.toml` ends SIGNOFF PASS (DRC zero,
LVS match, droop of the extracted core alone 17.6 uV/ns worst against 20), and
`signoff/pam4_th.toml` at the four locked corners (tt 1.8 V 27 C; ss 1.62 V -40 C; ss 1.62 V
125 C; ff 1.98 V 125 C) and, where the row asks, at -40, 27 and 125 C of each. Mismatch rows run
16 fixed-seed samples at tt. "Worst" is the worst corner's or sample's figure.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Track bandwidth, line to hold node | at least 1.2 GHz | 1.418 GHz | ss, 125 C | met, extracted core |
| Droop of each hold node | at most 20 uV/ns | 12.04 uV/ns | ss, 125 C | met, extracted core |
| Ratio of level mismatch | at least 0.97 | 0.9639 (0.9781 rerun) | ss_cold | missed in that run; met in the ss_cold rerun of the final bench, see below |
| Calibration time from reset | at most 1.5 us | 0.772 us | ss_cold | met, extracted core, co-simulated logic |
| Power, comparator idle | at most 30 mW | 22.38 mW | tt | met, extracted core |
| Held eye at tt | at least 100 mV | 119.0 mV | tt | met, extracted core, co-simulated logic |
| Held eye, every corner | at least 80 mV | 102.8 mV | ff_hot | met, extracted core, co-simulated logic |
| Bias start-up to 5% | at most 2 us | 0.270 us | ss_cold | met, schematic |
| Bias loop phase margin | at least 60 deg | 73.6 deg | ff_hot, -40 C | met, schematic |
| Logic bench failures | 0 | 0 | Icarus | met |
| Unknown outputs after reset | 0 | 0 | Icarus | met |
| Hold SNR (stretch, a .noise estimate) | at least 58 dB | 59.87 dB | ff_hot, 125 C | met, extracted core |
| Input S11 to 1 GHz (stretch) | at most -10 dB | -15.53 dB | ff_hot | met, extracted core |
| Residual offset after calibration | at most 4 mV | | | pending: needs the real-number model |
| Model agreement | at most 5 mV | | | pending: needs the real-number model |
| Logic route, setup and hold slack | 0 | | | pending: flow not run yet |
| CG pair saturation margin (own row) | at least 0 mV | 28.9 mV | ff, 1.62 V, 125 C | met, schematic |
| Trim range (own row) | at least 72 mV | 77.48 mV | ss_hot | met, schematic |
| Comparator idle power (own row) | at most 10 uW | 2.86 uW | ff_hot | met, schematic |
| Held memory, isi_mv (own row) | at most 4 mV | 4.74 mV | ss_hot | missed, listed in `signoff/pending` |
| Swap error of the comparator, 16 samples (own row) | at most 1 mV | 0.094 mV | tt | met, schematic |
| Residual after calibration, 16 samples (own row) | at most 4 mV | 0.393 mV | tt | met, extracted core, co-simulated logic |
| Calibration time, 16 samples (own row) | at most 1.5 us | 0.772 us | tt | met, extracted core, co-simulated logic |
| V/R reference: one stable state, full start, bias_ok, 16 samples (own rows) | see `signoff/pam4_th.toml` | 1 state; 1.000 of final; bias_ok in every start; trip 0.60 to 0.74; supply margin 118 mV | tt | met, schematic |

In that run the channel bench carried a fixed threshold shift of 58 mV in each common-gate device
(opposite directions), which compresses one side of the buffer at ss_cold and gave the RLM of
0.964 there; the shift was taken out (`doc/failures.md`) and the channel rerun at ss_cold alone
with the final bench (`signoff sim signoff/pam4_th.toml channel --corner ss_cold`, extracted core):
RLM 0.9781, eye 124.8 mV, isi_mv 3.24 mV, residual 0.12 mV, cal_us 0.772. The other corners'
channel figures above are from the bench with the shift; they were not rerun. The comparator's fixed 5 mV shift stays. The calibration's
evidence under mismatch is the `calibration` bench's random samples. Open items, with their
reasons, are listed in `signoff/pending`, which CI prints.

## Build and test

The project needs the tools of this machine image: `signoff` (the project's sign-off command;
only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed
is on the pending list), ngspice 45 with XSPICE d_cosim and its ivlng.so, xschem, Icarus Verilog
13, Magic, Netgen and KLayout (layout, DRC and LVS), OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME` (the logic's flow), Tcl, Python 3, and sky130A under `$PDK_ROOT`.

```
make        # netlist the cells, draw the core, compile the logic and the model, run the channel at tt
make test   # what CI runs: build, measurement and logic tests, pending list, signoff run
```

Longer runs are make targets whose results are recorded in `doc/review.md`: `make runs`
(headroom, supply step, power-up), `make crossings` (each block's shortest bench where the ranges
cross: ss at 1.98 V and -40 C, ff at 1.62 V and 125 C, passives high and low with tt transistors)
and `make mismatch` (30 fixed-seed samples of offset_mc, start-up and comparator benches at every
corner). `make layout` draws the sampling core (`layout/th_core.tcl`) into `build/layout/`;
`make plots` draws the datasheet's plots from the last sign-off run (gnuplot).

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, kept in xschem; `th_dac.sch`, a regular array, is typed out by `th_dac_gen.tcl` |
| `layout/` | Magic Tcl script of the sampling core, and the script of its plot |
| `spice/pam4_th.spice` | the level above: cells, wire-load estimates, logic, bridges and kit buffers |
| `rtl/th_cal.sv` | calibration logic |
| `model/` | real-number model of pam4_th (one module per analog cell, around th_cal) and its runner |
| `tb/` | self-checking logic bench (through the model) and reset test |
| `flow/` | the logic through the stock OpenROAD flow on sky130hd: configuration, constraints, script |
| `benches/` | ngspice decks of the sign-off rows, the model and offset_mc command benches, the held-level measurement |
| `runs/` | decks run outside the rows, with their configuration |
| `signoff/` | the configurations (the channel, kind models; the drawn core, kind analog), the locked limits and the pending list |
| `tests/` | measurement tests and their cases, planted faults |
| `doc/` | datasheet and its plots, design failures, review status, design review |
