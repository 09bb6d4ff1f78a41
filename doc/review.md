# Review findings and their status

The failing cases of the review rounds are described in `doc/design_review.rst`. This page gives
the status of each and the run that answers it. For D1 to D8 and R1 to R5, "sign-off run" means
the first cut's `signoff run signoff/pam4_th.toml`, on schematic netlists at the four locked
corners; those figures predate the drawn core and the bias and comparator changes. For M1 to M4 and
P1 to P5, "sign-off run" means a `make test` run on a clean clone, of 481f5ef where a row names
it and of a50528e otherwise, with th_core extracted from its layout. For F1 and G3 the runs are design runs of `signoff sim` on the
extracted core at the four locked corners: `signoff/th_core.toml` (`feedthrough`, `droop`) and
`signoff/pam4_th.toml` (`ac`, `droop`, `model`, `channel`), of the revision that adds the
cancellation. Other runs are `make runs`, `make crossings`, `make mismatch`
(configuration `runs/runs.toml` or the named bench) or design runs, named where used.

| ID | Status | Test or run, and what it gave |
|---|---|---|
| D1 | fixed; CM budget at its edge, listed | The CG alone is biased by constant gm; the DAC and follower tops by a bandgap V/R current; the track CM by a poly ratio. Sign-off run, `channel`: track CM 0.350 V (ss_cold), 0.470 V (ss_hot), 0.476 V (tt), 0.637 V (ff_hot). Sign-off run, `dac_dc` (the `dac_range` row): step 0.617 to 0.629 mV, range 78.7 to 80.1 mV, DNL at most 0.065 LSB without mismatch (each bit is now one many-finger device). |
| D2 | fixed | `make runs`, `headroom`: top level held, trim 0 and 255. The follower top keeps 247 mV over Vdsat at ss_cold and 418 mV at ff, 1.62 V, 125 C; top hold level 0.618 V at ss_hot with trim 255. |
| D3 | open, listed | `inbuf_dc` at ss_cold (design run): compression 1.98% against the 1.2% stage budget, CG Vov 0.338 V (at least 0.30 V). The channel's RLM is 0.981 at ss_cold, so the binding row holds; the stage budget does not. See `doc/failures.md`. |
| D4 | fixed | Sign-off run, `ac` at every corner and -40/27/125 C: worst 1.483 GHz at ss, 1.62 V, 125 C. That run's Ron x Chold is 44 ps against the 30 ps budget, which the other terms absorb. |
| D5 | fixed at the hold nodes; not met at the outputs | Poly pull-up, 410 fF MIM hold capacitors. Sign-off run, `noise` at 125 C: 58.84 to 59.30 dB, an estimate from .noise (kT/C of both hold capacitors and the buffer's noise over the track bandwidth). That figure leaves out the output followers' noise on the 500 fF loads, which the ADC samples, so the stretch row is not met at the outputs. |
| D6 | fixed | `startup` at every corner: bias_ok 0.14 to 0.45 us after a 1 us ramp with both currents past 99.99%. `make runs`, `powerup` at tt: bias_ok 0.137 us after the ramp, calibration done 0.88 us after rst_n. |
| D7 | fixed | `logic`: codes x.01, x.49, x.51 and x.99 at six values, both signs, four comparator offsets, all within a half step. The fix also moved the final code to c1 + c2 + 2 (`doc/failures.md`). |
| D8 | handled in the datasheet | `make runs`, `powerup` at tt: the pins settle with a time constant of about 11 us; a calibration 1 us after power-up gave code 162 against 168 at the operating point. The datasheet asks for 55 us with 100 nF. The run did not reach the settled state. |
| R1 | fixed | A feed source in parallel with R_t. ff, 1.62 V, 125 C (design runs of `inbuf_dc` and `ac`): V_SD 0.720 V against Vdsat 0.692 V, gate 0.37 V, gain 0.87, S11 -17.0 dB, 1.96 to 2.10 GHz. The gain of 0.87 is under the 0.9 budget there: open. |
| R2 | fixed | `channel` carries a 28 mV follower and a 5 mV comparator mismatch; the trim lands at 168 to 172 (alternating search bits) and the residual is 0.16 to 0.76 mV over the corners. A residual over 4 mV withholds cal_us, so the calibration row fails. |
| R3 | fixed, one case open | bias_ok needs the V/R current, the constant-gm current and the supply in range; `startup` prints settle_us as the later of the two currents. On a 1 ms ramp bias_ok still rises with the constant-gm current at 74 to 94% of final, since that current grows with the supply; the datasheet asks for rst_n only once vdd is in range. |
| R4 | fixed | Handshake defined in the datasheet. `logic`: a stale cal_done after cal_req, and requests from 4 cycles before to 2 cycles after the end of a calibration. |
| R5 | fixed | V_ref from the kit PNP. A design run of `dac_dc` at tt: step 0.62532 mV at 1.62 V and 0.62550 mV at 1.98 V. `make runs`, `supply_step` at tt: calibrated at 1.98 V, residual 0.35 mV; read again at 1.62 V with the same code, -0.61 mV. |
| M2 | fixed | The strobe's kickback returned through the swap switch in use (cause found with an ideal input source, which changed nothing, and wider switches, which cut it in proportion). Fix in `doc/failures.md`. Sign-off run, row `comp_swap` (16 samples at tt): swap error at most 0.094 mV; rows `calibration_residual` and `calibration_mismatch_time`, now on `offset_mc` (30 samples at tt): at most 0.600 mV, cal_us 0.772 in every sample (sign-off run of 481f5ef). |
| M3 | fixed | `comp` bisects a static input over +-64 mV in each swap state (0.03 mV resolution), through 250 ohm and 500 fF per side: it finds the threshold in every sample. The old +-3 mV ramp found none in 13 of 16 samples. |
| M4 | fixed | Cross-coupled inverted PMOS devices cancel the follower's gate-capacitance drag (`doc/failures.md`). The held-level measurement prints isi_mv (own row `held_memory`, 4 mV, every corner). It was missed at the hot corners (4.51 mV at ss_hot in the sign-off run of a50528e, five recorded attempts) until the hold feedthrough was cancelled (F1) and the cross devices went from 52 to 48 um. Sign-off run of 481f5ef, `channel`, extracted core: 0.93 (tt), 2.23 (ss_cold), 2.34 (ss_hot) and 1.26 mV (ff_hot). The `model` bench's fitted memory is 0.0024 (tt), -0.0039 (ss_cold), -0.0012 (ss_hot) and 0.0038 (ff_hot). |
| P2 | budgeted; measured in the sign-off run | The transistor calibration samples fold into `offset_mc` (30 samples at tt, about 1.5 CPU-minutes each); `comp` and `startup` keep 16 samples at tt (about 11 and 10 CPU-seconds each); the channel run at tt fell from about 17 to 5.1 CPU-minutes (each DAC bit one many-finger device, follower tops with 4 um fingers, the pattern from 0.87 us; `doc/failures.md`); the `model` bench takes about 2 CPU-minutes a corner, and its fault reruns it at the four corners. `make mismatch` runs 30 samples at every corner outside CI. The whole `make test` is in the README. |
| P3 | fixed | No bench reaches a th_core device by name: `channel` moves its fixed threshold shifts to the common-gate pair (th_inbuf, schematic), `ac` reads Ron x Chold from phases of labelled nets, and the benches probe `hp`, `hn`, `outp` and `outn` only. `make runs` keeps device reads (headroom) with `--schematic`. |
| M1 | fixed | Branch A's R1 at 1.5 times branch B's removes the loop's second state; bias_ok reads I x R against a fraction of V_BE (`doc/failures.md`). Own rows on `startup` (16 samples at tt in the sign-off run): one stable state, V/R current at the end of the 1 us ramp, the 1 ms ramp and the operating point, bias_ok after each, its trip point (0.60 to 0.74) and supply margin (at least 139 mV). `make mismatch`, 30 samples at each of the four corners: one state and a full start in all 120, bias_ok trip at 0.48 to 0.85 of the final current, supply margin at least 43.7 mV. |
| Crossings | run twice, one figure listed | `make crossings` (configuration `runs/runs.toml`, schematic core): startup, stability, inbuf_dc, dac_dc, comp, clkdrv, ac and droop at ss 1.98 V -40 C, ff 1.62 V 125 C, and tt with passives high and low. Rerun with the clock driver and cross devices of 481f5ef: every block works there, with one bias state and bias_ok in every case, phase margin 75.6 to 82.3 deg, DAC range 78.4 to 81.0 mV, comparator swap error 0, bandwidth 2.09 to 2.73 GHz, S11 -16.8 dB worst, droop at most 13.4 uV/ns (tt, passives high; the first run's 18.0 uV/ns at ff, 1.62 V, 125 C is now 3.5), clock skew 17.7 to 18.7 ps (budget 20; 26.5 to 27.0 ps in the first run). At ff, 1.62 V, 125 C the buffer gain is still 0.871 (budget 0.9), listed in `signoff/pending`. |
| Mismatch | run | `make mismatch` on 481f5ef (30 fixed-seed samples at each of the four corners, extracted core): `offset_mc`: transistor residual at most 0.995 mV (ss_cold sample 6), model residual at most 0.949 mV, their difference at most 0.243 mV, before calibration 0.05 to 32.0 mV, cal_us 0.772 in all 120; the in-situ swap error (threshold with swap low plus threshold with swap high) at most 0.98 mV. `comp`: swap error at most 0.125 mV (ss_cold). `startup`: one stable state, a full start on both ramps and from the operating point, bias_ok in every start, trip at 0.48 to 0.85 of the final current, supply margin at least 43.7 mV, in all 120. The DAC carry step fitted from the runs of a50528e (the DAC is unchanged since) is 0.34 to 0.65 LSB sigma off nominal, worst -2.0 LSB, over its 0.5 LSB budget (`signoff/pending`). |
| R2 (revised) | changed | Once th_core is extracted its devices can't be shifted by name (P3). A 58 mV shift of each common-gate device, tried in their place, compressed one side at ss_cold (RLM 0.964 in the sign-off run of `make test`); 20 mV each way still gave 0.974. The channel now carries only the comparator's 5 mV shift: its ss_cold rerun gives RLM 0.978, residual 0.12 mV, trim 129. The calibration under mismatch was then shown by the `calibration` bench's 16 random samples (residual 0.058 to 0.393 mV); that bench has since been folded into `offset_mc` (P2): 30 samples at tt, transistor residual at most 0.600 mV in the sign-off run of 481f5ef. |
| P1 | fixed | `offset_mc` takes each swap state's switching threshold in situ, from the decisions of that sample's transistor calibration and the outputs they saw (read over the last nanosecond of hold, where the residual is read), and feeds them with the DAC weights fitted from the same trials to the model with th_cal; own row `model_residual_agreement` holds the transistor and model outputs within 1 mV. `make mismatch` on 481f5ef, 120 samples: at most 0.243 mV apart. A first fit of the output against the code as a straight line missed a 2 mV short carry in tt sample 16 and left 1.03 mV between them (`doc/failures.md`). |
| P4 | fixed | `offset_mc` runs the whole pam4_th netlist once a sample; every per-sample figure (thresholds, offset, DAC weights, transistor residual) comes from that run. |
| P5 | fixed | Planted fault `phib_wrong_stage`: the phib inverter takes its gates from the stage before phi, so the dummies open with the switches. With the model's pedestal then a constant, which could not follow the signal-dependent charge, a design run at tt moved the pedestal slope from 10 to 48 mV/V and `model.level_err_mv` from 1.66 to 9.11 mV, so `model_agreement` caught it; the sign-off run of that revision reran it at every corner. Since the clock driver is drawn, every pam4_th bench runs on its extraction, so the fault, a schematic slip, now lives in `signoff/th_clkdrv.toml`, where LVS against the drawn driver catches it (CI run of 8d8c46e); the `model_agreement` figures above are of the schematic driver. |
| F1 | fixed | The coupling is drawn, not in the devices: on the schematic the same step moves the held value by 0.00045% at tt (`signoff sim ... feedthrough --schematic`). A row of bare li/m1 strips above the switch units couples each hold node to the other input by as much as the switch strips couple it to its own (hp 9.19 fF to tp, 9.39 fF to tn; hn 9.57 fF to tn, 9.46 fF to tp, extracted). Sidewalls of the same layers at the same spacing follow each other over the cap corners, where a capacitor trimmed at one corner would not. Own row `hold_feedthrough` on the core alone (`core_feedthrough`, 400 mV differential step 0.17 to 0.29 ns after the opening over the corners, 0.25 ns at tt; read 3 ns after the opening): 0.80 to 0.88% before the cancellation, 0.0072% (tt) to 0.0132% (ss_cold) after it, against 0.1%; 8 mismatch samples at each of tt and ss_cold: at most 0.0148%. Planted fault `cancel_own_input` (the row's outer strips on each hold node's own input): 1.33% at tt in a design run. `held_memory` in the `channel` run: 0.93 (tt), 2.23 (ss_cold), 2.34 (ss_hot), 1.26 mV (ff_hot), at most 4, once the clock driver and the cross devices had followed (`doc/failures.md`). |
| G3 | fixed | The cancellation is sized to the coupling, not a copy of the switch: about 10 fF more on each hold node and 14 fF more on each of tp and tn, all couplings summed on the extraction (hp 77.5 to 87.7 fF, tp 19.4 to 33.8 fF), against about 25 fF each for the copy. `ac`: track bandwidth 1.415 GHz worst (ss, 125 C), at least 1.39. The droop rise that G3 warns of came back (26.4 uV/ns at ss, 125 C, core alone) and was cured at its cause, the phi-to-phib gap, with wider last stages in th_clkdrv, not by moving the window: core `droop` 10.48 uV/ns worst, pam4_th `droop` 8.52 uV/ns worst. Whether `held_memory` still holds once the buffer, DAC and clock driver are drawn is answered only when they are (F2). |
| F5 | fixed | The supply check no longer leans on the V/R current: a divider of vdd drives two PNP branches (1x and 8x emitters) through matched resistors, and a pair compares them, so the trip is a bandgap quantity near 1.51 V that holds at any supply and before either loop is up, with a small hysteresis. `startup`, sign-off run, on 1 us, 1 ms and 10 ms ramps and from pd's fall: bias_ok rises once per ramp, at 1.499 to 1.522 V on the slow ramps (own row `bias_ok_by_1v62`, at most 1.62 V), with both currents within 0.08 % of their settled values at that supply (own row `bias_ok_current`, at most 10 %), and falls in a 1 us dip to 1.38 V (own row `bias_ok_dip`); 16 mismatch samples at tt: 1.502 to 1.544 V, within 0.01 %. The datasheet drops the rule on rst_n. The dip on the whole channel, `supply_dip` of `make runs` at tt (1.8 to 1.3 V for 1 us after a calibration): bias_ok fell 0.16 us after the supply began to fall, cal_done followed, bias_ok returned 0.35 us and cal_done 1.10 us after the supply, residual 0.09 mV before and -0.04 mV after. |
| G1 | fixed | th_cal gates its own clock with the kit's clock gate (sky130_fd_sc_hd__dlclkp_1); only pd's two synchroniser flip-flops and the gate see clk, and the flow's clock tree is built on the gated clock alone. Own row `logic_pd_current` (flow's power report, pd high, fast Liberty ff 1.95 V 100 C, clk net charge added): 11.9 uA, an estimate, at most 14. th_clkdrv is gated at its first stage: own rows `pd_current` (transient, analog cells and kit buffers, 3.9 to 18.9 uA, at most 36) and `pd_cells` (DC, 3.0 to 17.4 uA). The logic bench covers pd in every phase, short pd pulses, cal_req and rst_n during pd, and clk stopped and restarted. |
| G2 | fixed | R_t and the feed sources hang from a 2000 um header that opens in power-down, and a 500 kohm divider holds the pins at 0.76 vdd, against 0.74 to 0.78 vdd running. Own rows on `wake_cm` (pins' step at wake times the held output's sensitivity to their common mode, from operating points and two short transients): at most 0.03 mV at the corners and 0.32 mV over 16 samples at tt, against 2 mV. The header drop (12 to 25 mV) cost the common-gate pair's saturation margin at ff, 1.62 V, 125 C in scratch runs of the buffer; `cg_saturation` in the sign-off run is 29.3 mV. |
| G4 | fixed | `startup` sweeps vdd at each corner and sample and judges each current at bias_ok's rise against its settled value at that supply (own row `bias_ok_current`). |
| F2 | partly fixed; th_comp and th_bias open, listed (`drawn_signal_path`) | th_inbuf, th_dac and th_clkdrv are drawn (`layout/th_inbuf.tcl`, `th_dac.tcl`, `th_clkdrv.tcl`), each with its own configuration of kind analog: DRC zero, LVS match and one own row (`inbuf_gain` 0.971 to 1.072, `dac_carry` at most 0.358 LSB over 16 samples, `clkdrv_lag` 13.4 to 30.5 ps), all SIGNOFF PASS in the CI run of 8d8c46e. Every pam4_th bench runs on the merged extractions of the four drawn cells in that run. Drawing them found the DAC's held-value memory (8.1 mV at ff_hot, now 1.2 mV) and the clock driver's gate resistance (`doc/failures.md`). th_comp and th_bias are still schematics. |
| F4 | spread fixed; carry shift open, listed | Units of W 4, L 3.2 um (12.8 times the old area) with a local diode that runs them at gm/I near 6, each bit's units point-symmetric about the array's centre with a ring of dummies (`layout/th_dac.tcl`). Own row `dac_carry`, 16 samples at tt on the extracted DAC: at most 0.358 LSB (CI run of 8d8c46e; 9 of 16 beyond 0.5 LSB with the old units). `make mismatch` on 8d8c46e: carry step sigma 0.15 to 0.19 LSB (0.34 to 0.65 before), but a shift common to the samples of -0.23 to -0.36 LSB leaves 16 of 120 beyond 0.5 LSB (the row "Mismatch (drawn path)"; `dac_dnl_mismatch`). |
| G5 | fixed | pam4_th simulates the extractions with parallel fingers merged (`layout/merge_fingers.py`, signoff's `extracted` key), each cell's own configuration Magic's own: th_core 269 devices and capacitors merged into 76, th_inbuf 495 into 224, th_dac 815 into 359, th_clkdrv 122 into 49. CPU time of each bench in the CI run of 8d8c46e: in the README. |
| F3 | fixed | The model's pedestal is p0 + p1 t, fitted through the openings at zero and either top level. Own row `model_agreement_supply`, 1.62 and 1.98 V at each corner: at most 1.48 mV (tt, 1.98 V, CI run of 40e5850). |
| J1 | open, listed (`rc_bandwidth`) | Design runs of `ac` at ss, 1.62 V, 125 C on scratch copies of pam4_th.toml, the other cells merged with capacitance: on 8d8c46e, all four drawn cells with capacitance only 1.3697 GHz and th_core and th_inbuf with resistance 1.2735 GHz (-7.0 %); on bc46ca7 (the DAC before its switch change, 1.3704 GHz with capacitance only), th_core alone with resistance 1.3109 (-4.3 %) and th_inbuf alone 1.3206 (-3.6 %). The core's three recorded attempts brought its share from 10.3 % to 4.1 % (`doc/failures.md`). Of the buffer's, about 3 % is the contact resistance that Magic puts at R_L's ends, which the kit's res_high_po model already holds in its head resistance (shorting it gives 0.45 %). The DAC's resistance raised the bandwidth slightly (1.4460 against 1.4397 GHz, its own design run) and its 22,892 resistors made the run too slow to repeat with the others. The clock driver with resistance keeps `clkdrv_lag` at 16.1 to 37.6 ps. |
| J5 | fixed | The estimates are one subcircuit, th_routes (`spice/th_routes.spice`), in pam4_th and in every deck that wires the path by hand (ac, droop, noise, clkdrv, clkdrv_lag, inbuf_gain, pd_cells, wake_cm and the model's dc and step decks). `ac` at ss, 1.62 V, 125 C, extracted core: 1.415 GHz without them (the G3 run), 1.410 GHz with them (the capacitance-only run of J1's first attempt). |
| H1, H2, H3, J2, J3, J4 | open, not built yet | They come with the model's next revision and known-answer tests of the in-deck measurements (H1 to H3, J3) and with the macro (J2, J4). The power-down bench already uses Gear after the trapezoidal rule stopped at ff, 125 C (`doc/failures.md`); H1 itself was not rerun. |
| Mismatch (drawn path) | run | `make mismatch` on 8d8c46e (`offset_mc`, `startup`, `comp`, `wake_cm`, 30 fixed-seed samples at each of the four corners, the four drawn cells extracted, 4 workers, 55 minutes, 175 CPU-minutes): every mismatch row met in all 120 samples. Transistor residual at most 0.565 mV (ss_hot sample 6), model residual at most 0.514 mV, their difference at most 0.242 mV, calibration 0.772 us, comparator swap error at most 0.125 mV, bias_ok supply margin at least 71.8 mV and rise at most 1.550 V, wake common-mode error at most 0.59 mV. The DAC's carry step fitted from each sample's trial outputs: mean -0.23 to -0.36 LSB a corner, sigma 0.15 to 0.19 LSB, worst -0.70 LSB, 16 of 120 beyond 0.5 LSB (`dac_dnl_mismatch`, listed). |
| Mismatch (power-down revision) | run | `make mismatch` on 1b2e628 (the circuits of b10ee22; `offset_mc`, `startup`, `comp`, `wake_cm`, 30 fixed-seed samples at each of the four corners, extracted core, 7 workers, 51 minutes), every mismatch row met in all 120 samples. `offset_mc`: transistor residual at most 0.736 mV (ss_cold sample 8), model residual at most 0.691 mV, their difference at most 0.215 mV (ff_hot sample 30), before calibration up to 26.5 mV (ff_hot sample 3), cal_us 0.772 in all; the in-situ swap error (a printed figure, no row) up to 1.17 mV (ss_cold sample 15). `comp`: swap error at most 0.125 mV (ss_cold sample 5), decision 0.40 to 0.81 ns. `startup`: one state, a full start from every ramp, the operating point and pd's fall, bias_ok in every start, one rise a ramp, the dip caught, bias_ok's rise at 1.473 to 1.550 V with both currents within 0.17 % of their settled values, trip 0.48 to 0.86 of the final current, supply margin at least 71.9 mV (ss_cold sample 7). `wake_cm`: at most 0.74 mV (ss_cold sample 14; 0.32 tt, 0.42 ss_hot, 0.31 ff_hot). An earlier run on b10ee22 was stopped unfinished; this one replaces it. |
