Design review of the plan
=========================

Two review rounds of the plan, by reading the specification and the plan alone, found the
failing cases below. Each was worked through by hand; none was simulated in the review.
The status of each, with the run that answers it, is in ``doc/review.md``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - One constant-gm current mirrored into the CG, the pull-up and the DAC moves the track CM from
       0.30 V (ss_cold) to 0.87 V (ff_hot) and the trim step by up to 1.8x.
     - high
     - Constant gm for the CG only; DAC and follower tops from a V/R current; track CM by a poly
       ratio to vdd.
     - ``channel`` prints track_cm_v; ``dac_dc`` prints step and range at every corner.
   * - D2
     - At ss_cold the follower's current-source top has 0.1 V left with the top level held, so
       the top level compresses 3 to 5%.
     - high
     - pfet_01v8_lvt followers, Vdsat of the top under 0.2 V, a ceiling on the top hold level.
     - ``ac`` prints the follower operating point at the top level; ``channel`` rlm at every
       corner.
   * - D3
     - The CG's compression was budgeted four times too small and its overdrive falls 40% at cold.
     - high
     - CG Vov at least 0.30 V at ss_cold, a per-stage RLM budget.
     - ``inbuf_dc`` prints compression_pct and cg_vov_v at every corner.
   * - D4
     - Switch Ron sized at ss_cold is 1.6 times larger at ss_hot; bandwidth falls to 1.05 GHz.
     - high
     - Every bandwidth term stated at ss_hot, top level.
     - ``ac`` at every corner and -40/27/125 C, with ron_chold_ps and rth_ctp_ps.
   * - D5
     - No hold capacitor met noise, bandwidth and power with a current-source pull-up.
     - medium
     - Poly pull-up, hold capacitor chosen for bandwidth first, SNR a stretch row.
     - ``noise`` at 125 C at every corner, named as an estimate.
   * - D6
     - A calibration run before the bias settles leaves 6 to 10 mV until the next request.
     - high
     - bias_ok from th_bias; th_cal waits for it and 16 cycles.
     - ``startup`` (bias_ok_us, settle_us); the power-up run with the logic.
   * - D7
     - A plain successive-approximation search truncates, so the mean of two codes is off by up
       to one step.
     - medium
     - A half-step DAC cell on during both searches.
     - ``logic`` sweeps fractional codes of both signs.
   * - D8
     - The input CM settles through the PHY's coupling capacitors in 10 to 15 us, far slower than
       a calibration.
     - medium
     - The datasheet states the wait from power-up before rst_n or cal_req.
     - The power-up run with coupling capacitors.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - R_t alone carries the CG current: at ff, 1.62 V, 125 C the source sits at 0.98 V, V_SD
       is half of Vov and the CG leaves saturation.
     - high
     - A PMOS feed source in parallel with R_t, gated from the replica.
     - ``inbuf_dc`` and ``ac`` at ff, 1.62 V, 125 C (a crossing run).
   * - R2
     - The channel bench has no mismatch, so a comparator that remembers its last decision passes
       every row while a real part misses 4 mV.
     - high
     - A fixed follower and comparator mismatch in ``channel`` that needs alternating decisions;
       no cal_us is printed when the residual passes 4 mV.
     - ``channel`` at every corner.
   * - R3
     - bias_ok watches only the V/R current; the CG's own core can still be starting when the
       search runs.
     - high
     - bias_ok needs both currents past 90%; settle_us is the later of the two.
     - ``startup`` at every corner, 1 us and 1 ms ramps.
   * - R4
     - A stale cal_done high after cal_req lets the PHY resume data while the calibration runs.
     - medium
     - A defined handshake: cal_req held 4 cycles, cal_done ignored for 4 cycles, data again when
       cal_done next rises.
     - ``logic``: stale cal_done, and requests from 4 cycles before to 2 after the end.
   * - R5
     - A V_ref that divides vdd makes a trim stored at 1.98 V lose 5.5 mV at 1.62 V.
     - medium
     - V_ref from the kit PNP, independent of vdd.
     - ``dac_dc`` at 1.62 and 1.98 V; a channel run calibrated at 1.98 V and read at 1.62 V.

Review of the first cut, measured
---------------------------------

The first cut was run under random mismatch (8 fixed-seed samples at tt) and with a symbol step
just before the switch opens.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - On a 1 ms ramp 4 of 8 samples leave the V/R reference at 0.09 to 0.11 mA and bias_ok never
       rises; 3 of 8 channel samples start the same way from the operating point.
     - high
     - No second stable state over mismatch; bias_ok thresholds that hold over mismatch.
     - ``startup``, own rows with 16 samples (states, both ramps and the operating point).
   * - M2
     - Residuals of 3.7 to 22 mV after calibration: the two searches' thresholds are not of
       opposite sign.
     - high
     - Find the part of the comparator's offset that the swap does not reverse, and remove it.
     - ``comp`` swap error and ``calibration`` residual, 16 samples each.
   * - M3
     - The comparator bench's +-3 mV ramp finds no switching point in 6 of 8 samples.
     - medium
     - A range that covers the mismatch.
     - ``comp`` under samples.
   * - M4
     - A held level keeps about 5% of the previous symbol's step (20 mV peak to peak at tt).
     - high
     - Remove the follower's drag on the hold node at its cause.
     - isi_mv of the held-level measurement, own row at every corner.

Review of the plan for mismatch, layout and model
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A model fed with settled comparator offsets cancels what the transistors' swap does not,
       and passes the residual row.
     - high
     - Swap-state thresholds taken in situ from the transistor calibration of each sample.
     - ``offset_mc`` with the transistor residual beside the model's; own row ``model_residual_agreement``.
   * - P2
     - 16-sample rows, offset_mc and a model fault overrun the CPU budget.
     - medium
     - A CPU budget per bench; mismatch rows at tt only in CI.
     - Measured CPU time of the sign-off run.
   * - P3
     - Benches that reach th_core's devices by name break once the core is extracted.
     - high
     - Probe labelled nets only; fixed shifts in cells that stay schematic.
     - Every row on the extracted core.
   * - P4
     - A deck of one cell draws another mismatch sample than the whole channel.
     - medium
     - Per-sample quantities from one run of pam4_th.
     - ``offset_mc``: one run of the whole pam4_th a sample.
   * - P5
     - A DAC weight slip moves no row, since model and transistors move together.
     - low
     - A circuit fault that the equations cannot follow.
     - Planted fault ``phib_wrong_stage``, caught by ``model_agreement``.

Review of the landing and of the power-down plan
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F5
     - On a 1 ms ramp at ff_hot bias_ok pulses high near vdd = 1.0 to 1.1 V with the currents at
       0.41 to 0.44 of their final value; the PHY must hold rst_n until the supply is in range.
     - high
     - A supply check on a reference valid at low supply.
     - ``startup``: own rows on the current at bias_ok's rise, the supply at which it rises, one
       rise a ramp and a supply dip, each at every corner and under 16 samples.
   * - G1
     - The logic draws nothing in the transient, and its 41 flip-flops and a clock driver gated at
       its last stage would take about 86 uA in power-down.
     - high
     - th_cal gates its own clock with the kit's clock gate; th_clkdrv is gated at its input.
     - ``flow``: own row ``logic_pd_current`` from the flow's power report; ``powerdown`` and
       ``pd_cells`` on the analog cells.
   * - G2
     - The pins' common mode cannot be held at its running level by the termination in
       power-down, and a calibration right after wake meets its step.
     - high
     - R_t and the feed sources behind a header, the pins held near their running level by a
       4 uA divider.
     - ``wake_cm``: own rows at every corner and under 16 samples.
   * - G4
     - The constant-gm current rises about 10% from 1.62 to 1.8 V, so "0.9 of final" cannot hold
       where bias_ok must rise.
     - medium
     - Each current judged against its settled value at the supply where bias_ok rises.
     - ``startup``: a DC sweep of vdd gives those values; own row ``bias_ok_current``.
