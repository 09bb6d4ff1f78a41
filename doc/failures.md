# Design failures

Each entry is a failure met while building pam4_th: what failed, its cause and the fix.
Figures are from schematic runs of the named bench, unless an entry names the extracted core.

## Input buffer (th_inbuf)

- **No model for the planned CG unit.** pfet_01v8_lvt at L = 0.15 um gives "could not find a valid
  modelname": the lvt PMOS bins start at L = 0.35 um. Fix: the CG unit is pfet_01v8_lvt W = 4 um,
  L = 0.35 um, nf = 2, in th_inbuf and in the constant-gm core of th_bias alike.
- **Replica current 30% off.** The wide CG devices carried the unit's nrs/nrd (0.29/4), so each had
  about 15 ohm of source degeneration. Fix: nrs, nrd and the junction terms are expressions of W.
- **CG pair in triode at ff, 1.62 V, 125 C.** With R_t alone feeding the constant-gm current
  (130 to 160 uA a unit there), I_CG x R_t reached 0.55 to 0.65 V, the CG gate fell to 0.10 V and
  V_SD to 0.58 V against a Vdsat of 0.67 V (gain 0.77). Fix: a pfet_01v8_lvt feed source in
  parallel with R_t (120 units, 3 in the replica), gated from the replica's source node. It is off
  at ss_cold and takes most of the extra current when fast and hot. The crossing run now gives
  V_SD 0.720 V against Vdsat 0.692 V, gate 0.37 V, gain 0.87.
- **Track common mode above its window.** With R_L 90 ohm and R_pu 900 ohm the track CM was 0.51 to
  0.54 V at 1.62 V, because I_CG x R_th alone is about 0.3 V at unity gain. A second try with
  R_pu 2 kohm gave 0.31 V at ss_cold, below the window. Fix: R_L 86 ohm and R_pu 1.18 kohm, which
  put it at 0.351 V (ss_cold) and 0.470 V (ss_hot), inside the window but at both of its edges.
- **Gain low at hot corners.** The bias holds the gm of its own unit, but the CG's gm per unit
  current falls faster at 125 C, and I_CG_REF is 88 uA at ss_hot against 98 uA at tt. Gain was
  0.89 at ss_hot. Fix: 38 to 40 CG units (ss_hot 0.924 in inbuf_dc). Still open at the
  ff, 1.62 V, 125 C crossing (0.87).
- **Compression at ss_cold above its stage budget.** 1.98% against 1.2%, because the constant-gm
  current drops the CG overdrive to 0.34 V at -40 C, and with gain and termination fixed the CG's
  share of the pin current is fixed near 0.63. Open: its RLM cost is about half the compression, and
  the channel's rlm row is met.
- **Power-down: standard-Vt feed sources lost the feed.** A first power-down cut made the feed
  sources pfet_01v8 (standard Vt), which leak well under 1 nA/um with the pins held below vdd,
  against 0.2 uA/um for lvt at ff, 125 C. But the replica drives their gates from its own pin
  node, about 0.4 V below vdd, where a standard-Vt device hardly conducts: R_t carried the whole
  common-gate current, the pins fell by 0.17 V, the gain fell to 0.85 at ss_hot and the common-gate
  pair left saturation at ff, 125 C (margin -108 mV, scratch runs of the buffer alone). Fix: the lvt
  feed sources stay, with their sources moved behind the R_t header, so that in power-down their
  source and drain sit at the held pin level.
- **Power-down: the R_t header at L = 0.15 um leaked the pins up.** A 400 um header dropped 73 mV
  at tt and lowered the pins with it; widened to 1600 um it dropped 13 to 27 mV, but at ff, 125 C its
  own leakage (4.4 nA/um at L = 0.15 um) lifted the held pin level from 0.775 vdd to 0.86 vdd and
  drew 7 uA. Fix: 2000 um at L = 0.18 um (0.13 nA/um at ff, 125 C, 1.2 times the resistance): 12 to
  25 mV of drop, and the pins held within 35 mV of the holder's level. The drop still costs the
  common-gate pair's saturation margin at ff, 1.62 V, 125 C (29.4 to 13.3 mV, `inbuf_dc` design
  runs).
- **Drawn buffer: DRC on the header.** At L = 0.18 um the kit's generator puts the gate contacts
  alternately at the top and the bottom even when asked for one side, so the header's sources
  could not leave upwards on m1, the top contacts sat on the n-well ring (Magic's licon.10 and
  varactor rules), and the middle of each 24 um half was more than 15 um from a tap (LU.3). Fix:
  pd bars on both sides joined at the ends, sources on an m2 plate, the ring 1 um above the
  fingers and a tap column on each side of the replica header.
- **Drawn buffer: an m1 hole between straps.** Source straps on every source strip of a
  common-gate well stood 0.14 um apart; the m1 that Magic adds round each via closed the gap above
  the ring into a hole (KLayout m1.7). Fix: straps on every other source strip, the rest joined
  on a widened m1 bar at the ring.
- **Drawn buffer: LVS.** The header's top bars were not joined across the halves (half the header
  on a floating gate), the R_pu strips stopped 0.03 um short of the R_L contacts (the m1 on a
  W = 8 um contact ends 2.10 um past the body, not 2.13 as on a 1 um strip), one dummy of the feed
  replica had its outer strip on its own net, and a via of Mvoff was under the minimum size.
  Each was fixed in layout/th_inbuf.tcl; DRC and LVS are clean.
- **Drawn buffer: wiring capacitance cost 7% of the track bandwidth.** The first clean cut gave
  1.298 GHz at ss_hot (`ac` of pam4_th with the buffer extracted) against 1.3945 GHz with its
  schematic: the pins had 82 fF to each other and 79 fF each to vt, and tp and tn 16 fF to each
  other. Dropping groups of extracted capacitors from the deck showed that the couplings between
  the two pins, between each pin and its own output and between tp and tn cost most, and the pins'
  capacitance to ground little. Fix: the pin tracks 2 um apart (they were 0.5), narrow straps where
  one pin crosses the other's track, R_t strips of one pin going down in pairs, the feed and
  common-gate drains on m1 only where their vias are, narrow tp and tn tracks and drops 2 um
  apart: 1.3283 GHz with the merged extraction (pins 43 fF to each other, 50 fF to vt).
- **Drawn buffer: 3.5% of track bandwidth to resistance.** A design run with the buffer extracted
  with `parasitics = "rc"` gives 1.2813 GHz at ss_hot against 1.3283 GHz with capacitance only, far
  over the 0.5% a block may add. About 3% of it is the contact resistance that Magic puts at the
  ends of R_L (2.1 ohm at the tp end, 2.4 ohm at the vss end, about 5% on 86 ohm), which the kit's
  res_high_po model already holds in its head resistance; with the resistors next to R_L's
  terminals shorted in the deck the run gives 1.3224 GHz, and with the common-gate gates' poly and
  contacts shorted as well 1.3315 GHz. Gate contacts at both ends of every common-gate finger
  halved the gate resistance but added as much capacitance on ibcg (1.2782 GHz), so the cut was
  not kept. Open. In the same runs the gain from the pins falls by 2.0 to 4.6% (contacts on the
  common-gate sources); the inbuf_gain row is met with resistance too (0.945 worst, ss_hot).
- **Drawn buffer: gain 2.5% above the schematic's.** The extracted fingers carry no nrs or nrd,
  while the symbol's 0.29/W gives the schematic pair about 2 ohm of source resistance: inbuf_gain
  is 1.071 extracted against 1.046 on the schematic at tt, 0.970 against 0.950 at ss_hot; with
  nrs and nrd removed from the schematic's pair it gives 1.0745 at tt.
- **merge_fingers refused the drawn buffer.** Magic writes a perimeter over 1000 um as 3.16068k
  (the feed row's shared vt diffusion, given to one dummy finger); the parser took plain numbers
  only. Fix: scale letters, k among them, in every parameter, with a test.

## Clock driver and sampling core (th_clkdrv, th_core)

- **Dummy cancellation lost, 22 mV pedestal.** phib came through a transmission-gate path and rose
  60 to 80 ps before phi fell, so the dummies drew their charge through the still-on switches.
  Fix: phib is an inverter driven from phi, so it always rises after phi falls. The skew is then
  22 ps at tt, 34 ps at ss_cold and 17 ps at ff_hot against a 20 ps target (`clkdrv` bench in
  `make runs`); it is kept over the target at tt and ss_cold because a leading phib costs far more.
- **Drawn clock driver: phib 53 ps behind phi at ss_cold with the wiring's resistance.** The first
  drawing (gates contacted at one end, phib's stage in 6 um fingers, 64 um PMOS) passed `clkdrv_lag`
  on capacitance only (23.6 ps tt, 37.9 ps ss_cold), but a design run with `parasitics = "rc"` on
  the driver and the core gave 53.2 ps at ss_cold (the driver with resistance alone 53.9, the core
  alone 37.3). An effective-resistance sum over the resistive extraction put about 1.2 kohm of
  poly and contacts in series with each finger's gate in the last stage. Fix: gate contacts at
  both ends of the last two stages' fingers, phib's stage in 3 um fingers with its PMOS 96 um,
  pa's PMOS 36 um so phi falls fast, phi's pull-down low-threshold for its tail at ss -40 C, and
  rails 1.9 um wide with vdd doubled in m3. `signoff run signoff/th_clkdrv.toml`: 19.2 (tt),
  30.5 (ss_cold), 25.4 (ss_hot), 13.4 ps (ff_hot); the same with `parasitics = "rc"` on both
  cells (build/scratch copy): 23.9, 37.6, 30.1, 16.1 ps, within the 40 ps row.
- **Droop of 40 uV/ns at ff_hot, common to both hold nodes.** vbp_ref settles for tens of ns after
  the DAC and follower steps, and the follower tops' current drift reaches the hold nodes through
  the followers (0.16 uV/ns with vbp_ref forced stiff). Fix: a 3.6 pF MIM bypass from vbp_ref to vdd
  in th_core, giving 15.8 uV/ns at ff_hot.
- **Droop window on the follower's settling tail.** The first window read 25 to 39 uV/ns at tt.
  Fix: followers widened from 40 to 64 um, and the window starts 1.5 ns after phi falls.

- **Held value remembered the previous symbol (about 5% of its step).** A design run of the PAM4
  pattern on the signal path alone (tt) gave an isi_mv of 18.9 mV. With a 400 mV step 0.5 ns
  before the opening, the follower output still lagged the hold node by 59 mV (its time constant
  into 500 fF is about 0.22 ns), and as it settled in hold the follower's gate capacitance, about
  a quarter of the hold node's, dragged the held value by 13 mV. More follower current (2, 2.5 and
  3 times) and narrower followers only brought the drag to 8.3, 7.1 and 5.7 mV. MIM caps of
  100 fF crossed from each hold node to the other output cancel the drag differentially at tt
  (1.4 mV), but they track the MOS gate capacitance poorly (4.3 to 8.6 mV at the corners) and
  their Miller load took the ss_hot bandwidth to 1.19 GHz. Fix: an inverted pfet_01v8_lvt of the
  follower's length, gate on one hold node and source, drain and well on the other output, 52 um
  wide (swept over 40, 52 and 58 um), with hold caps of 12 x 12 um and 40 um switches to win the
  bandwidth back. The same design run then gives 1.1 (tt), 1.9 (ss_cold), 3.0 (ss_hot) and
  2.7 mV (ff_hot); what is left at ss_hot is the track bandwidth's own settling.
- **Held memory over 4 mV on the extracted core at the hot corners.** The drawn core adds about
  80 fF to each hold node (40 fF to vss, 15 fF to the other hold node) and 6 fF net from each
  hold node to its own input: the ss_hot bandwidth fell from 1.50 to 1.29 GHz, and each later
  input step reached the held value by 0.85% (a 0.28 V step moved it 2.4 mV). Hold caps of
  12 x 10 um and 48 um switches won back 1.42 GHz; the same design run then gives 3.1 (tt), 3.2
  (ss_cold), 4.9 (ss_hot) and 4.3 mV (ff_hot). Balancing the feedthrough in the layout (each hold
  node routed between the other side's input tracks, 0.1 and 0.8 fF left) took 6 fF onto tp and
  tn and raised the core's droop to 28 uV/ns, because the early pull of the input step had
  shortened the outputs' recovery from the phi edge; it was not kept. Tops of 1.5 times the
  current gave 5.3 mV at ss_hot and 19.3 uV/ns of droop at ff_hot; not kept. It stayed open, with
  its best figure in signoff/pending, until the feedthrough was cancelled (the next three entries).
- **Hold feedthrough of 0.85% (-41 dB) on the extracted core.** A 400 mV differential step of
  tp - tn 0.25 ns after the opening moved the held differential, read 3 ns after the opening, by
  0.80 to 0.88% over the corners (`core_feedthrough`, extracted core); on the schematic 0.00045%,
  since the kit's models give the off switch almost no drain-source capacitance. Cause: the
  switch's source and drain strips (li and m1 at 0.48 um pitch) face each other along the whole
  width, so each hold node coupled to its own input by 8.2 to 8.5 fF and to the other input by 2.4
  to 2.5 fF (extracted). The ADC reads in hold, so every symbol after the opening leaked into the
  sample, and most of the held memory was this. Fix: a row of the same strips with no diffusion or
  gate, one unit above each switch unit, its inner strip on that unit's hold node and its outer
  strips on the other input, 2.4 um long (trimmed on the extraction): hp couples 9.19 fF to tp and
  9.39 fF to tn, hn 9.57 fF to tn and 9.46 fF to tp. The same bench then gives 0.0072% (tt) to
  0.0132% (ss_cold), and at most 0.0148% over 8 mismatch samples at each of tt and ss_cold. The
  row adds about 10 fF to each hold node and 14 fF to each of tp and tn (all couplings, extracted:
  hp from 77.5 to 87.7 fF, tp from 19.4 to 33.8 fF), where an always-off copy of the switch would
  add some 25 fF of junction and overlap to each.
- **Core droop of 26.4 uV/ns at ss, 125 C once the feedthrough was cancelled.** The droop bench
  steps the line 0.25 ns after the opening, and the uncancelled feedthrough of that step had pulled
  the hold nodes against the outputs' recovery from the opening; with no step the same bench read
  26 uV/ns before the cancellation too. Cause: phib rose 37 to 40 ps after phi fell at ss_hot, and
  in that gap the switch's charge dips the hold nodes by about 57 mV; the outputs dip 18 mV and
  recover with a common-mode tail of about 0.65 ns, because the follower's gate capacitance and the
  cross devices both couple the outputs' common mode back into the hold nodes. The core bench's
  own top bias (diode and poly resistor) also runs each follower at about 0.22 mA at ss_hot against
  0.28 mA from th_bias, so it reads the slower tail. Fix, with the droop window left where it was:
  the clock driver's last stages are wider (pa's PMOS 16 to 24 um, phi's NMOS 32 to 48 um, phib's
  PMOS 24 to 48 um), so phib rises 29 ps after phi at ss_hot, 18 ps at tt and 11 ps at ff_hot
  (0.85 V crossings in the core's droop deck). Core droop then 11.0 uV/ns worst; 10.48 with the
  cross devices of the next entry.
- **Held memory of 4.56 mV at ss_hot with the feedthrough cancelled.** A fit of the channel's held
  samples against the symbols around each opening showed no term from the symbols after it any
  more, but the previous symbol's share rose from 0.84 to 1.08% at ss_hot: the earlier opening of
  the faster driver and the track bandwidth lost to the row's capacitance, while the 52 um cross devices,
  sized when the feedthrough also pulled the held value, now cancelled the follower's drag less
  than the track settling added. A proxy run of the `model` bench's step deck (the held value's
  dependence on the last step, less the track settling) gave 1.09% at ss_hot and 0.76% at ff_hot
  with the 52 um devices, 0.37% and -0.09% with 0.9 times their width. Fix: cross devices of
  48 um (12 fingers), in the schematic and the layout. Channel, extracted core: 0.93 (tt), 2.23
  (ss_cold), 2.34 (ss_hot) and 1.26 mV (ff_hot), track bandwidth 1.415 GHz worst (ss, 125 C).
- **Model agreement fell from 1.66 to 3.89 mV (tt) with the feedthrough cancelled.** The model's
  pedestal is a constant, but the transistors' pedestal grows with the held level (12 to 19 mV/V
  over the corners, `model` bench), which spreads the transistors' levels about 2% wider than the
  model's. The uncancelled feedthrough had hidden half of that: the symbols after an opening
  average to zero, so it pulled each held level about 0.85% towards zero. Not fixed here: the row
  holds (at most 3.89 mV against 5) and the level-dependent pedestal is F3 of the design review,
  for the model's next revision.
- **Droop read during the bias loop's recovery.** With the cross devices the droop bench read
  38 uV/ns at ff_hot, both hold nodes rising together. The bench read the second hold after the
  operating point, while vbp_ref still drifted from the first clock edges, and the cross devices
  couple an output common-mode drift into both hold nodes. Without them, the same short bench read
  23 uV/ns and a tenth hold 4.9 uV/ns. Fix: the droop bench reads the tenth hold (same 1.5 to
  4.5 ns window), where the drift is gone: 3.5 uV/ns at ff_hot, 6.0 at ss_hot.

- **RLM of 0.964 at ss_cold from the channel bench's own fixed mismatch.** Once the core is
  extracted its devices can't be shifted by name, so the channel's fixed offset moved from a
  follower (28 mV) to the common-gate pair, 58 mV each way for a 22 mV offset. That lowers one
  side's overdrive from 0.34 to about 0.28 V at ss_cold, and the asymmetric compression moved the
  top level by 2.3 mV against the bottom one. Fix: the common-gate shift is taken out; the
  comparator's 5 mV shift stays, and the calibration's evidence under mismatch is the random
  samples of the `calibration` bench.
- **CPU time of the sign-off run over its budget.** The channel bench took about 25 CPU-minutes a
  corner on the extracted core, against 8 on the schematic, and the 16 calibration samples about
  4 each: 260 CPU-minutes in all. Cause, from ngspice's `rusage` on a 200 ns slice of the channel:
  73% of the time went into loading the device equations, for 725 transistors, of which the
  extraction gave 310 (each of the 104 fingers of a follower top is a device of its own there)
  and th_dac 255 (each unit source drawn as an instance). Fix: each DAC bit's 2^k unit sources
  are one device of 2^k fingers (the kit draws a device's mismatch with sigma over sqrt(W L) of all
  its fingers, the spread of the sum of 2^k independent units); the follower tops are drawn with
  4 um fingers (52 in all, from 104), and a first try with 8 um fingers shorted the top well to
  the substrate in LVS, so it was not kept; the channel's reset moves to 20 ns and its pattern
  starts at 0.87 us, once the calibration is done, so the run ends at 1.22 us instead of 1.9 us.
  A channel run at tt now takes 5.1 CPU-minutes and a calibration run 1.5.

- **Track bandwidth 10 % lower with the core's wiring resistance (design review J1).** Sign-off
  extracts capacitance only. A design run of `ac` at ss, 1.62 V, 125 C on a scratch copy of
  pam4_th.toml with th_core extracted with `parasitics = "rc"` gave 1.264 GHz against 1.410 with
  capacitance only (both with th_routes). Cause, from Magic's resistance network: 9.4 ohm from the
  tp pin to the switch, 17.4 ohm from the switch to the hold capacitors and 42 ohm to the follower
  gates, in series with a switch of about 60 ohm, through single vias and 0.3 um tracks. Three
  recorded attempts, each judged by the same pair of runs:
  1. via arrays (via2 and via3 boxes of several cuts) on tp, tn, hp and hn, the switch row's tracks
     0.6 um wide, risers 1 um wide: 1.312 against 1.397 GHz (6.1 %).
  2. the hold capacitors' metal 4 tree widened to 1.2 um: 1.305 against 1.388 GHz, no gain and
     11 MHz lost with capacitance only; reverted.
  3. two via1 cuts a switch strip, via2 pads along the switch row's tracks at the risers, a two-row
     via3 pad at the jog to the capacitors, metal 3 buses 0.8 um wide: 1.334 against 1.391 GHz
     (4.1 %); with the hold tracks moved to keep the feedthrough cancellation (0.5 % feedthrough
     with them nearer, -0.034 % at tt as drawn) 1.3358 against 1.3932 GHz (4.1 %).
  Left: 4.6 ohm from tp to the switch and about 8 ohm from the switch to each capacitor, spread over
  the strips' contacts (about 17 ohm each, six in parallel), the metal 4 trunk and jog (1.1 ohm),
  the risers (0.9 ohm) and the metal 2 track (1.1 ohm). Still over 2 %: listed in signoff/pending
  with its best figure. Capacitance-only track_bw at ss_hot fell from 1.410 to 1.393 GHz with the
  wider wiring.

## Bias (th_bias) and trim DAC (th_dac)

- **Sizes with no valid model.** nfet_01v8 L = 1 W = 4 nf = 2 aborts with "Dsub is negative", and
  L = 20 W = 0.42 aborts at ss with "Pclm is not positive". Fix: other sizes.
- **OTA railed when driving the PMOS gates.** A PMOS-input OTA cannot reach vdd - Vsg at high vdd
  and low V_BE. Fix: the OTA drives an NMOS into a diode-connected 4-unit PMOS; vbp_ref is a matched
  NMOS copy into its own diode, so the 400 gates it drives sit outside the loop.
- **The OTA loop could not be opened by a bench.** Fix: th_bias is a wrapper of th_bias_core, whose
  amplifier output and driven node are separate ports; th_bias ties them.
- **Start-up of 2.4 us at ss_cold.** The kick held the loop current near its final value, so the OTA
  saw no error and vbp_ref came last. Fix: the kick charges the OTA's output node directly while the
  loop's current sense is low.
- **Kick half on at the operating point** (tt, -40 C, loop gain 1.7 dB) because the sense and its
  pull-down were equally strong. Fix: a 4-unit sense against two L = 8 um pull-downs in series.
- **False low-current state at ss_cold** (DAC step 0.12 mV) once the OTA tail came from the CG core:
  with both PNPs off the two branches are plain resistors and the OTA sees no error at any current.
  Fix: the tail comes from the loop, and the loop NMOS runs at 5/4 of the OTA load density, so the
  current grows until the PNPs conduct.
- **Second, low-current state of the V/R loop under mismatch.** On a 1 ms ramp 4 of 8 samples
  rested at 0.09 to 0.11 mA, and 3 of 8 channel samples came up there from the operating point.
  With equal R1 strings the two branches balance at any current while the PNPs are off, so the
  OTA's own offset decides whether the loop leaves that region, and the start-up sense could
  release first. Fix: branch A's R1 is 1.5 times branch B's, so that with the PNPs off its tap
  sits far above the other by more than offset and mismatch, and only the bandgap point is an
  equilibrium; the loop's mirror devices at L = 1 um and the OTA pair at W = 32, L = 2 um for
  matching, with 2 pF of compensation for the larger pair (73.6 to 81.8 deg). `startup` counts
  the loop's stable states with vn swept (one in every sample).
- **bias_ok could rise on a stuck reference.** Its V/R sense was an I x R level read by a logic
  gate, whose threshold is a fraction of the supply. Fix: a comparator of I x R against 0.41 V_BE from branch A, which
  passes from 55 to 80% of the final current and never while Q1 is off.
- **Phase margin of 60.0 deg at ff_hot, -40 C** once the loop mirrors and the OTA pair grew. Fix:
  2 pF of compensation (32 x 32 um MIM), 73.6 deg worst.
- **False bias_ok at vdd = 0.9 V with the V/R current at 3% (tt sample 5)** from the first V/R
  comparator, whose output could also swing only to its tail voltage. Fix: a gain stage after it,
  a 2:1 load and a weak pull-up, so that no current reads as not ok.
- **Supply check margin of 45 mV at 1.62 V against 27 mV sigma** (one ss_cold sample came up only
  at 1.59 V). Fix: the divider at 0.405 vdd; 43.7 mV worst over 30 samples at ss_cold.
- **OTA out of saturation at ff_hot**, DAC step 28% high, with taps at 0.75 V_BE. Fix: taps at
  0.85 V_BE and the smaller loop-derived tail.
- **bias_ok high at vdd = 0.9 V on a 1 ms ramp.** Fix: level senses of both currents and a supply
  check tripping near 1.47 V, then a 1.3 pF timer. Still open: on the 1 ms ramp bias_ok rises 80 to
  200 us before the ramp ends with the constant-gm current at 74 to 94% of its final value, because
  that current rises about 10% from 1.62 to 1.8 V (channel-length modulation of the L = 0.35 um core
  devices). rst_n must therefore be released only once the supply is in range.
- **ibcg sink compliance at ff_hot.** 88% of its current at 0.25 V with W = 40 um. Fix: W = 80 um.
- **DAC step 7% apart between design runs and sign-off.** signoff runs ngspice in HSPICE
  compatibility mode, which changes how W = 8 nf = 4 matches W = 2 nf = 1 of pfet_01v8. Fix: design
  runs use the same mode.
- **Supply check read ok at 1.1 to 1.2 V (tt) with its inputs saying low.** The new check's tail
  came from vn, which the amplifier rails high while the V/R loop lacks headroom; the tail current
  grew, the pair was squeezed and the mirror flipped. Fix: the tail from the constant-gm mirror,
  and the mirror's diode on the side that a squeezed pair pulls to "not ok".
- **Bias power-down current of 5.5, then 1.85 uA, at ff, 125 C.** Standard-Vt PMOS at L = 0.15 um
  leak about 0.2 uA/um there with the supply across them (1.8 pA/um at L = 0.35 um). Fix: L = 0.35 um
  for every standard PMOS that is off in power-down; 11 nA now (`startup`, pd_ua).
- **Supply-check trip spread of 33 mV sigma under mismatch (1.46 to 1.57 V).** The detector gives
  only 0.067 V per volt of supply, so the comparator's offset is multiplied by about 15. Fix: pair
  W 32 L 4 um, loads W 6 L 12 um, tail 5 uA; about 12 mV sigma now, 1.501 to 1.545 V over 16
  samples at tt.
- **Start-up bench: the constant-gm current 2 % low at the end of the start from pd's fall at
  ss_cold.** Trapezoidal integration rang point to point on ibcg. Fix: the bench uses Gear. The
  power-down bench met the same ringing as "timestep too small" at ff, 125 C, 0.7 us after pd's
  fall, and uses Gear too.
- **Start-up bench: dip_drop was 0 in 6 of 16 samples.** The count of bias_ok's rises, taken as a
  mean times the number of points, came out just under 1. Fix: the count is rounded.
- **DAC carry step off by up to 2 LSB under mismatch.** Units of W 2, L 0.5 um on vbp_ref:
  16 samples of `dac_carry` at tt give a carry step sigma of 0.94 LSB, 9 of 16 beyond 0.5 LSB.
  Fix: units of W 4, L 3.2 um (12.8 times the area) on a local diode of their own shape, which
  runs them at gm/I near 6 instead of 14; 0.32 LSB worst of 16 on the extracted DAC.
- **The units' gate settled 0.66 us after bias_ok when pd fell.** With a local diode of 8 units,
  vbu slews from about 0.95 V (ss_cold, held there in power-down) to 0.24 V through 18 pF of gate,
  while the calibration decides its first step about 0.23 us after bias_ok (0.57 to 0.72 us over
  the four corners, a scratch deck of th_bias, th_inbuf, th_core and th_dac with pd falling).
  Fix: 32 diode units fed from four copies of the bias diode; vbu within 0.6 mV (0.5 % of the unit
  current) 57 to 179 ns after bias_ok, and within 0.05 to 0.40 mV of its final value when the
  first decision is taken 222 to 232 ns after bias_ok (a copy of the power-down bench, four
  corners). It costs 36 unit currents, 0.24 mW at tt.
- **DAC layout: half the devices missing.** The kit's generator, called after the top cell was
  loaded, left the switches, inverters and mirror out of it. Fix: every device cell is made before
  the top cell is loaded.
- **DAC layout: nref, vbu and vss one net.** `$mirror_w / 2` with W = 5 is integer division in
  Tcl, so the mirror's gate bar was drawn 0.5 um low, across its drain and source strips. Fix:
  sizes written as reals.
- **DAC layout: each trim bit shorted to its complement.** Each inverter column dropped t and its
  complement on either side, and the two gate channels, at the same heights, both ran under both
  drops. Fix: the complement drops at the column's left and t at its right, so the left channel
  ends before the right one begins.
- **DAC layout: LU.3, units up to 60 um from a tap.** The tap ring alone leaves the middle of the
  128 x 129 um array beyond 15 um. Fix: an n-tap line in every channel above a row, its li joined
  to m1 only at the source strips. Also an m2 notch at the inverters' inputs and an n-well edge on
  their tap line.
- **Drawn DAC took 5.7 % off the track bandwidth.** ac at ss 1.62 V 125 C gave 1.284 GHz with
  the DAC extracted against 1.362 with its schematic (1.393 with the W 2, L 0.5 um units). Each cs
  node carries 0.4 to 0.65 pF of drawn tracks and its units' drains, and behind an on switch of
  0.5 um a unit (1/gm about 200 ohm for bit 7) that loads tp and tn within the band, as do the
  switches' own drains. Fix: switches of 0.125 um a unit, which leave the units 0.29 V above
  saturation (bit 7, ss, idle line); 1.440 GHz extracted, 1.454 on the schematic.
- **dac_carry took three times as long on the extracted DAC.** Every DC point fell back to gmin
  stepping (8 to 56 s a sample). Fix: 500 iterations a point (itl1, itl2); about 6 s a sample.
- **Held value remembered the symbol before on the drawn DAC (held_memory 8.1 mV, ff_hot).** With
  all four drawn cells extracted, the sign-off run of bc46ca7 gave `held_memory` 4.1 (tt), 4.6
  (ss_cold), 5.9 (ss_hot) and 8.1 mV (ff_hot) against 4; with the DAC's schematic instead, 0.68 mV
  at ff_hot, and with its extraction but the cs nodes' wiring capacitors removed, 1.5 mV. A fit of
  the held samples on the symbols around each gave 2 % of the symbol before at ff_hot. Cause: the
  low-threshold switches (0.125 um a unit) sat in triode at the high track common mode (0.63 V),
  so each bit's drawn cs node, 0.4 to 0.63 pF since every row carried all eight tracks across the
  array, followed tp through 1 to 35 kohm, a pole-zero pair at about a nanosecond. Attempts, each
  by `channel` at ff_hot in a design run: (1) each row's track for a bit only from its units to
  the nearer collector (cs0 73 fF, cs7 525 fF): 7.6 mV; (2) with it, high-threshold switches:
  1.2 mV, but the units left saturation at ss_cold (`dac_range` 43 mV against 72); (3)
  standard-threshold switches: 0.93 mV, `dac_range` 54 mV; (4) standard-threshold switches of
  0.5 um a unit, kept: 1.2 mV at ff_hot and 2.5 mV at ss_cold, `dac_range` 74.3 mV at ss_cold,
  `track_bw` 1.370 GHz at ss_hot, as before.

## Comparator (th_comp)

- **Offset above 5 mV at tt.** The NAND SR latch loaded the two StrongARM outputs unequally,
  depending on its stored state. Fix: two-inverter buffers on each latch output before the SR latch
  (offset 0.1 to 0.85 mV, systematic, every corner).
- **Strobe delay outside 0.5 to 1 ns.** L = 1.0 um gave 0.94 ns at tt and more at ss; L = 0.6 um went
  below 0.5 ns at ff. Fix then: L = 0.72 um. The delay chain has since gone (below).
- **Swap left up to 22 mV of the offset unreversed (mismatch, 8 samples at tt).** The strobe pulls
  the input pair's channel charge off its gates: a 225 mV common-mode dip on a and b that recovered
  through the swap switch in use. The two swap states used different switches (an NMOS of 1 um near
  its threshold and a PMOS of 2 um), and their mismatch left 0.1 to 22 mV that the swap did not
  reverse. An ideal input source changed nothing; wider switches cut it in proportion. Fix: 200 fF
  MIM on a and b that supplies the strobe's charge, and PMOS-only swap switches, all four open
  while en is low. `comp`, 16 samples at tt: at most 0.094 mV.
- **Standard PMOS swap switch of 53 kohm at ss_cold.** The body effect at a 1.0 to 1.1 V input left
  a and b 36% unsettled 5 ns after an input step, so the threshold depended on the previous input.
  Fix: pfet_01v8_lvt switches, 0.5 to 1.1 kohm at every corner.
- **Strobe 0.65 ns into hold, while the outputs still settled.** With the switch fix alone it cost
  one code in two of five mismatch samples. Fix: the strobe rises with the clock, at the end of
  hold, and the logic registers the decision of the edge before.

## Calibration logic (th_cal) and co-simulation

- **Final trim a half step low.** With the plan's c1 + c2 (and a first try of c1 + c2 + 1), the
  self-checking bench found residuals down to -1.24 mV at codes x.01 and x.49. Each search keeps a
  trial bit while the output at trim 2c + 1 is not too high, so it ends on the lower edge of a
  1.25 mV bin whose centre is 2c + 2. Fix: final trim = c1 + c2 + 2.
- **Final trim wrapped to 0.** Two full-scale codes give c1 + c2 + 2 = 256, which an 8-bit sum
  wraps to 0, the far end of the range. Fix: the sum saturates at 255; the bench checks both ends.
- **Calibration twice as fast at ss corners (0.38 us).** The bridge's 0.78/0.82 V band let a slow
  clock edge read 0, x, 1, which Icarus took as two rising edges. Fix: one threshold at vdd/2, and
  the clock reaches the bridge through a kit buffer.

## Real-number model and its benches

- **Model and transistors 1.03 mV apart after calibration (offset_mc, tt sample 16).** offset_mc
  first fitted the output against the code as a straight line through the trial outputs. In that
  sample the DAC's mid-scale carry is 2 mV short (the outputs at codes 125 and 129 differ by
  0.19 mV instead of about 1.9 mV), the line's rms error was 0.62 mV, and the model's searches
  ended one code from the transistors'. Fix: one weight a bit, least squares over the trial outputs
  with a weak pull towards the line's weights for a bit that the trials leave open; the same
  sample is then 0.08 mV apart, and 0.19 mV is the worst of 120 (`make mismatch`).
- **Model bench: the operating point held trim 0.** d_cosim drives the logic's outputs only once
  the transient starts, so the operating point sees trim 0, and the 100 nF coupling capacitors keep
  that state's pin offset for their 10 us time constant. A bench switch that forced the trim's top
  bit through the operating point was tried and dropped, since it stands between the logic and the
  DAC. Fix: the operating point holds both pins at their own common mode (`.ic`, from the DC
  deck's pin_cm_v), so the capacitors start with no differential charge.
- **Model bench: every DC point fell back to gmin stepping on the extracted core**, and a sweep of
  all 256 codes took 336 s at ss_cold. Fix: a 1e12 ohm shunt option and tighter tolerances in the
  DC deck, and nine trim points that each flip one bit instead of the full sweep.
- **Model levels compressed at the supply's ends.** The model's pedestal was one constant, the
  mean of the step deck's three openings, while the transistors' grows with the tracked level,
  fastest at ss, 1.98 V, -40 C (the cause within the switch was not traced). The `model` bench there, outside
  the locked corners, gave 4.27 mV with every model level nearer zero than the transistors' (design
  run of 77081a5 at 1.62 and 1.98 V at each corner: 1.43 to 4.27 mV). A reading averaged over 2.5
  to 4.5 ns of hold, with another 32-symbol pattern, had missed by 6.7 mV there; that reading was
  not rerun here. Fix: the pedestal is a line in the tracked value, fitted through the openings at
  zero and at the top level of either sign, and own row `model_agreement_supply` runs the bench at
  both ends of the supply: 0.36 to 1.48 mV (CI run of 40e5850).
