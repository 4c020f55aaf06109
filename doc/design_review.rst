Design review
=============

The plan (fantrace architecture) was reviewed before any circuit work by reviewers who had only the specification and the plan, and a second reading of the plan added two cases (C1, C2). The landed first cut was then read and its CI run repeated (D1 to D4), and the layout and model plan was reviewed by working cases by hand (L1 to L7, N1 to N4). The plan's review left two questions open (U1, U2), and rows here say how they were settled. The power-down and drawing plan was reviewed next (P1 to P3, M1 to M3). The lead-off and lower-current plan was reviewed next (S1 to S3, K1 to K10), and a reading of the CMRR claims against the operating conditions added E1. Its findings S1 and S3 showed that the lower supply current cannot close on the present op amp cell, so that section was withdrawn from the plan, and the lead-off section took S2 and the minor points. Each finding below names the test or run that covers it and its present result. Present results are from the CI run named in the README, with the op amps, the bias, the gain network and the lead-off block extracted from their layouts, unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 20 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - R1
     - A standard-Vt input pair needs about 1.27 V of Vsg at ss and -20 C. With A3's inputs at 0.55 to 0.73 V its tail would need 1.8 V or more at 1.62 V, starving A3 and driving OUT to the rail.
     - Serious
     - lvt devices for the pair, mirror and driver, the pair's n-well on its common source, and the tracking bias M12 to M14 kept. A3's input range is in the operating-point table with at least 50 mV of tail margin.
     - Rows tail_headroom (every corner, eoffset of either sign) and tail_headroom_cold_low (tt, -20 C, 1.62 V), and the gain row at ss_cold with the offset on one electrode.
     - Met. Least tail margin 231.6 mV at ss_cold (eoffset +0.05 V), 304.0 mV at tt, -20 C, 1.62 V. Gain 9.9661 to 9.9921 over the corners.
   * - R2
     - With 50 kOhm units the follower loop closes through 200 kOhm into 1 to 5 pF of gate, a pole at 0.15 to 0.85 MHz inside a 1 MHz crossover. Phase margin fails at ss_cold.
     - Serious
     - 12.5 kOhm units (R1 = 50 kOhm, R3 || R4 = 33 kOhm), and the feedback pole at least three times above crossover at ss_cold.
     - loop_input (common and differential mode) and loop_output on the whole macro at every corner, with the pair at its final size.
     - Met on the extracted blocks. Least phase margin 64.8 deg (common mode, ff_hot), least gain margin 12.2 dB (common mode, ff_hot), both lower than the 79.1 deg and 15.0 dB before the CMRR stretch tries (Design notes, Op amp). The pole sat 3.6 times above crossover at ss_cold in an earlier op amp run with a stand-in bias (schematic).
   * - R3
     - A DAC fed from the PTAT pair current has a step that grows with T while the offset it cancels is flat, leaving 3.3 uV/C per mV trimmed and failing the held-offset row for about one sample set in three.
     - Serious
     - VBT from a current that tracks gm(M1), so the DAC step in volts stays within 5% from -20 to 85 C. The plan's rule (I_T x T / I_B flat) assumed a pair in weak inversion. This pair is not, so the rule is now the step itself (see the design notes).
     - Row trim_lsb_spread (dac bench, every corner); the unit test of a synthetic DAC whose step scales with T (flat 3 mV leaves 0.58 mV at 85 C); rows offset_held and offset_held_mismatch on 8 samples.
     - Met. Step spread 2.3% at worst (ss_cold). Held offset 116 uV at worst of 8 samples (limit 600). Unit test passes.
   * - R4
     - A3 was counted at 0.5 uVrms where it reaches the input times 0.3 (0.85 uVrms), and the DAC's noise grows with the trim. The total reached 4.0 to 4.6 uVrms against a 4 uVrms target.
     - Minor
     - New split (A1, A2 2.5 each, A3 0.85, network 0.3, DAC 0.8), and a large VBT reference (48 units at 0.4 uA).
     - The noise bench, which prints each block's share and runs at codes 0, 64 and 127 at every corner in CI (C1).
     - Met. 3.07 uVrms at worst (ss_cold). At tt and code 64: A1 and A2 1.73 each with their DACs, A3 0.52, network 0.25.
   * - R5
     - The DAC current was given as a few hundred nA where 6 mV x gm1 is 0.9 to 1.8 uA, so a DAC sized from it would span 3 to 6 times short.
     - Minor
     - DAC current from gm1 at the chosen bias (8.3 nA a unit at tt).
     - Rows trim_span_low and trim_span_high (dac bench, every corner).
     - Met. Span 10.95 mV below and 10.78 mV above mid-code at the worst corner (tt).
   * - R6
     - A plain binary search can stop a full step from the best code, 141 uV with a DNL gap at the MSB.
     - Minor
     - The search ends by comparing the codes on either side of its result and keeps the smallest offset.
     - Unit tests of a synthetic DAC with a gap at the MSB, offsets of both signs, against every code, and a test that plain binary search misses there; rows offset_trimmed and offset_trimmed_mismatch.
     - Met. Tests pass. Trimmed offset 74.1 uV at worst of 8 samples (limit 150).
   * - R7
     - 384 DAC gates put tens of pF on VBT. From a reference at one unit's current it settles in about half a millisecond, so a trim could compare codes mid-settling.
     - Minor
     - VBT's reference carries 0.4 uA (48 units), with a precharge during start-up, and the start-up figure is the last of the four lines to settle.
     - The startup bench, which prints each line's settling and the last as bias_settle_us, and the planted fault that removes the start-up device.
     - Met. 20.3 us at worst (ss_cold), VBT 15.1 us at tt. The fault makes the row fail at tt and ss_cold (120 us window, no start). At ff_hot the core starts from leakage alone, after 61.7 us, which fails the row there too.
   * - C1
     - The noise deck ran at mid-code, where VBT's noise splits equally between X1 and X2 and cancels. A trimmed part sees the trim voltage times the relative noise of VBT.
     - Minor
     - The noise deck runs at codes 0, 64 and 127 and prints the largest as noise_uvrms.
     - The noise row at every corner.
     - Met. Codes 0 and 127 read about 11% above mid-code (2.80 against 2.52 uVrms at tt).
   * - C2
     - PSRR at 100 kHz had no defined reference gain. Dividing by 10 instead of the actual signal gain at 100 kHz reads about 7 dB better.
     - Minor
     - psrr_100k_db is the differential gain at 100 kHz over the VDD-to-OUT gain at 100 kHz, both measured in one deck. The model bench must use the same definition when it is built.
     - The psrr row at every corner, and the model bench, which measures both gains in one deck with the trim pins on the rails, as the psrr bench does.
     - Met on the extracted blocks. 52.1 dB at worst (ss_cold), and 51.3 dB on the whole extracted macro. The model bench's transistor figures equal the psrr bench's at every corner (56.39, 52.06 and 60.41 dB at tt, ss_cold and ff_hot), and the model row reads 0.415 dB at worst (limit 3).
   * - D1
     - The cmrr bench printed abs(20 log10(Adm / Acm)), so a common-mode gain above the differential gain read as a large positive rejection and passed.
     - Serious
     - The bench prints the signed figure, 20 log10(Adm / Acm), with A1's and A2's signed shares beside it.
     - Rows cmrr_50hz and cmrr_50hz_stretch at every corner, 8 samples each.
     - Met. Signed figures, 86.0 dB at worst (ff_hot, sample 5). A1's and A2's shares are printed at every corner (datasheet, Common-mode rejection).
   * - D2
     - The drift figure was the slope between -20 and 85 C alone, so a bowed offset with equal ends (+100 uV at both ends, 0 at 27 C) read 0 uV/C.
     - Minor
     - Box method: (largest minus smallest held offset over -20, 27 and 85 C) / 105 C, in a function of its own.
     - Unit tests on a bowed and a monotonic synthetic curve, each in both orders, and on a missing or non-finite point; the drift row.
     - Tests pass (bowed curve 0.952 uV/C in both orders, monotonic curves 2.0 uV/C). Drift 1.24 uV/C at worst of 8 samples (stretch limit 2).
   * - D3
     - Eleven decks and the trim bench repeated the electrode network line for line, so a change to the bench model had to be made twelve times.
     - Minor
     - One electrode subcircuit (Rs, Rp and Cp, with a noisy switch) that every deck includes and the trim bench's deck includes too. The half-cell source stays in each deck, which drives it by name.
     - Reading, and every bench's figures at tt compared before and after the change.
     - Done. Every figure at tt read the same to the last printed digit before and after the change (schematic runs, bench by bench).
   * - D4
     - CMRR under mismatch at ff_hot (68.4 dB worst of 8) was outside every row, since the row sampled tt only.
     - Serious
     - The locked cmrr rows sample 8 seeds at tt, ss_cold and ff_hot. The cause was the Vt mismatch of the cascodes M3/M4 (see L5), now W = 80, L = 1, with the folding nodes lowered.
     - Row cmrr_50hz at every corner on the extracted op amp.
     - Met. 86.0 dB at ff_hot, 87.6 dB at tt and 87.8 dB at ss_cold, worst of 8 each (limit 70, stretch 85). A second draw of 40 samples at ff_hot (seed 2, every block extracted) read 86.5 dB at worst, with a total share sigma of 20.9 ppm (datasheet, Common-mode rejection).
   * - L1
     - One n-well for the pair, the tail and the replica would forward-bias the tail's junction by about 0.85 V and give three wrong bulks.
     - Serious
     - The pair alone in its n-well on TAIL, M7 and M12 in a VDD well, M13 in its own well on S12.
     - LVS of the drawn op amp in the analog configuration; supply_current on the extracted op amp.
     - Met. LVS matches 199 devices and 18 ports, bulks included. Supply current 125.8 uA at tt.
   * - L2
     - The kit's MIM generator stops at 30 um a side and silently draws 30 x 30 um when asked for more, so an 80 um Cc would extract at a seventh of its value.
     - Serious
     - Cc is nine repeated 26.67 um units in the schematic and a 3 x 3 array in the layout.
     - LVS (nine units of 26.67 x 26.67 um match); the margin rows on the extracted op amp.
     - Met. LVS matches the nine units, and the margin rows are met on the extracted blocks (12.2 dB and 64.6 deg at worst).
   * - L3
     - The headroom bench read @m...xm7...[vds] and [vdsat] inside the op amp, names that the flat extracted netlist does not keep.
     - Serious
     - The bench holds copies of M7 of its own, biased from the nets vbp, vdd and each op amp's TAIL, and reads their margin. No bench reads a device inside the op amp, and the noise shares fold each DAC into its op amp.
     - Rows tail_headroom and tail_headroom_cold_low on the extracted op amp.
     - Met on the extracted blocks. 231.6 mV at ss_cold and 304.0 mV at tt, -20 C, 1.62 V. On the schematic the new figures equal the old ones at all three corners.
   * - L4
     - A fault patched into the schematic alone moves nothing once every bench simulates the extracted op amp.
     - Serious
     - Both faults patch the layout script and rebuild the layout in their build step. The Cc fault patches the schematic and the layout script together (Cc's bottom plates on Y2 in both), so LVS still matches and only the simulation can find it.
     - The Cc fault's two entries in the models configuration, at psrr_100k and at model_own_psrr (the fitted model's own PSRR at 100 kHz, 40 dB); the layout fault of the analog configuration (the DAC's fixed unit switched onto X2), which LVS catches.
     - All caught. With Cc on Y2 the transistors read 26.9 to 33.3 dB at 100 kHz and the model 24.0 to 32.5 dB over the corners, ss_cold the lowest, where the plan expected 31 to 33 dB at every corner. ss_cold reads lower because the differential gain at 100 kHz is also lower there. The layout fault: LVS reports x1 and x2 unmatched, one switch moved from X1 to X2.
   * - L5
     - An 80 dB budget for each input op amp's CMRR left no margin once the terms add in phase in the worst sample.
     - Serious
     - Traced by gate-offset sensitivity to the cascodes' Vt mismatch (47 ppm of the common mode a millivolt at ff_hot, 4.7 at tt), which the pair's output conductance at its low Vsd at ff_hot turns into a common-mode error. The cascodes are W = 80, L = 1, the folding nodes sit about 80 mV lower at ff_hot (nine VCN string units), and R3/R4 have four times their first area. The cmrr bench prints A1's and A2's signed shares.
     - Rows cmrr_50hz and cmrr_50hz_stretch at every corner with their printed shares.
     - Met, stretch included. 86.0 dB at worst (ff_hot). The shares of A1 and A2 spread by 35 and 17 ppm at ff_hot and by 13 and 11 ppm at tt (three tries recorded in Design notes, Op amp).
   * - L6
     - X2 alone carries Cc's bottom plate (about 90 fF), so X1 and X2 cannot match in capacitance.
     - Minor
     - None needed, because the imbalance does not matter at 50 Hz or 100 kHz. X1 and X2 otherwise run as a matched pair of tracks.
     - Rows cmrr_50hz and psrr_100k on the extracted op amp.
     - Met (86.0 dB and 52.1 dB at worst).
   * - L7
     - A listed cell without a layout fails in the analog configuration, so the op amp's own row could not be fed by the bias as a listed cell.
     - Minor
     - The follower bench includes the bias schematic itself beside the drawn op amp.
     - Rows follower_phase_margin and follower_gain_margin of the analog configuration.
     - Met (63.8 deg and 12.5 dB at worst, ff_hot).
   * - N1
     - The resistor mismatch coefficient was questioned (3.55e-2 from an older model set), which would cut the bridge's CMRR estimate.
     - Checked, not taken
     - The combined models give 2.06e-2 / sqrt(w l mult) for res_high_po, so the estimate stands. R3 and R4 use the wide 5p73 variant for more area.
     - Row cmrr_50hz at every corner; the bench prints the bridge's share (the rest after A1 and A2).
     - Met. The rest share is -17 to 37 ppm over the samples and corners, with the bridge at four times its first area.
   * - N2
     - REF's source resistance adds to R4b, and a 100 Ohm source would cap CMRR near 84 dB.
     - Checked, not taken
     - The benches feed REF through 10 Ohm, as from a buffered reference.
     - Row cmrr_50hz at every corner.
     - Met (86.0 dB at worst, set at ff_hot by the input op amps).
   * - N3
     - The model's supply path was to have one zero and two poles, which the review expected to fit the healthy and the faulted VDD gain.
     - Checked, changed
     - The macro's VDD gain has a second zero near 70 kHz, below its poles near 0.5 MHz. The model's H(s) has two zeros, and the fit band ends at 1 MHz.
     - Row model_psrr at every corner, and the model bench under the Cc fault.
     - Met. 0.306 to 0.415 dB over the corners. With the Cc fault it read 0.81 to 2.84 dB in the CI run of 913b78a; the present run does not print it, because the fault's entries judge only their own rows. The one-zero form fitted from 1 Hz to 20 MHz had read 1.87 dB at tt (first model bench run, before the trim pins were tied to the rails).
   * - N4
     - CI time was expected to stay within 30 minutes with the CMRR samples at every corner.
     - Checked, holds
     - None needed.
     - The CI run named in the README.
     - Holds. 16 min on 8 cores for the three configurations, faults included, with the op amp and the bias drawn (CI run named in the README).
   * - U1
     - Not reached by the plan's review: whether the bias start-up device turns off at ff_hot.
     - Serious (found later)
     - It did not once the folding nodes were lowered for CMRR: Xkick_pull, whose gate is on VCN, kept kick at 0.56 V at ff_hot and Xstart fed VBP from VDD (PSRR at 100 kHz 39.7 dB). Xkick_sense is W = 4 and Xkick_pull L = 8, which holds kick at 9 mV at ff_hot (Design notes, Bias).
     - Row psrr_100k at every corner, which read the fault, and the crossings record (doc/crossings.md).
     - Met. 52.1 dB at worst (ss_cold) and 60.4 dB at ff_hot; 53.2 dB at worst over the crossings.
   * - U2
     - Not reached by the plan's review: the Q of the compensation's pole pair in detail.
     - Minor
     - None beyond the margin rows, which read the pole pair wherever it bears on a loop.
     - Rows phase_margin_* and gain_margin_* at every corner, the op amp's own follower rows, and the crossings record.
     - Met. 64.8 deg and 12.2 dB at worst over the corners (input common mode, ff_hot), 63.8 deg and 12.5 dB for the op amp alone, 65.2 deg and 12.1 dB at worst over the crossings.
   * - P1
     - With EN low the plan parked VCN at VSS, which is the gate of Xkick_pull (source on VDD), so the start-up kick turns fully on. Left free, kick rises and Xstart and Xvbt_precharge fight the VBP and VBT parks with tens of uA. Clamped alone, the clamp carries about 1 uA at tt and 2 uA at ff_hot.
     - Serious
     - A p-channel switch (Xkick_enable, gate on ENB) in series with Xkick_pull's source and an n-channel clamp on kick (Xkick_clamp, gate on ENB). VCN stays parked low, so the kick fires on every rising EN. The CTAT loop's drain has its own park as well (Design notes, Power-down).
     - Rows power_down_current_typical and power_down_current (idle_off bench, every corner), the wake_up row after a 200 us power-down, and the mode-change record (doc/records/modes.md) after a 1 us power-down and with EN low through the supply ramp. The planted fault no_kick_switch deletes Xkick_enable in the schematic and the bias script together.
     - Met, with LOEN high. 0.0011 uA at tt and 0.127 uA at worst (ff_hot), wake-up 16.6 us at worst (ss_cold). With the fault the supply draws 1.40 uA with EN low at tt, and the typical row fails. In the mode-change record the wake-up after a 1 us power-down reads 9.5 to 15.4 us, and with EN low through the supply ramp 11.8 to 19.2 us, over tt, ss_cold, ff_hot and tt at -20 C and 1.62 V.
   * - P2
     - The drawn bridge (about 160,000 um2 with spacing, heads and dummies), three op amp cells of 66,844 um2, the bias, rings, guard ring and channels came to about 0.53 mm2 against a 0.5 mm2 budget.
     - Serious
     - The budget is 0.6 mm2 (target 0.55 mm2), and a floorplan with real ring widths comes before any top-level drawing. The bridge keeps its fourfold area for the stretch CMRR row.
     - The floorplan with real ring widths (Design notes, Floorplan), drawn before the top cell, and the rows macro_area (0.6 mm2) and macro_area_target (0.55 mm2, stretch) in the whole macro's configuration.
     - Met. The macro is 715.78 x 766.975 um, 548,985 um2 with the lead-off cell, within the budget and the target. The bridge kept its fourfold area (gain network 654.2 x 245.5 um).
   * - P3
     - Scaling only the model's output conductance by a one-pole state let the model settle in about a microsecond with no start-up dead time, and with the enable factor at zero OUT had no DC path, where the macro holds it at REF through about 425 kOhm.
     - Serious
     - EN is taken through two poles to a slow state, and a steep tanh of it gives the enable factor, which gates the signal path and the supply current (running current times the factor plus a fitted leakage). While the factor is low, OUT goes to REF through a fitted resistance. The model bench fits the poles and the leakage at each corner from its own transistor runs.
     - Row model_wake (the model's wake-up time against the transistors', 20%), and the model bench's printed power-down currents beside the transistors', at every corner.
     - Met. The model's wake-up is within 0.39% at worst (10.22 against 10.18 us at ff_hot), and its power-down current equals the transistors' at each corner (0.0011, 0.00059 and 0.127 uA). The fitted resistance from OUT to REF is 426, 473 and 376 kOhm at tt, ss_cold and ff_hot.
   * - M1
     - The sink-gate park needs an inverted EN, which no block made.
     - Minor
     - The bias's inverter makes ENB and exports it, and each op amp takes EN and ENB.
     - LVS of the bias (8 ports) and of the op amp (18 ports); every bench through the top schematic.
     - Met. The bias and op amp layouts match, and every row is met with EN tied high.
   * - M2
     - OUT rests within a millivolt of REF while powered down and passes through the band on its way, so the first entry into a 1.5 mV band would read an early wake-up. A plain deck cannot run the trim search.
     - Minor
     - The wake-up figure is the last exit from the band about the settled value, and the wake deck holds code 64 with the inputs shorted at the body.
     - Row wake_up at every corner, and the wake plot in the datasheet.
     - Met. 16.6 us at worst (ss_cold). OUT falls by about 0.9 V below REF and overshoots before it settles, so a first-entry figure would read wrong.
   * - M3
     - LVS merges series resistors and does not compare resistor bodies, so a bridge unit shorted by a strap or dropped from a string passes LVS.
     - Minor
     - The gain network's planted slip is to be a shorted unit, caught by the network's own ratio row on its extracted netlist, and the bias's slip a device on a wrong net, caught by LVS.
     - The bias's layout fault (bias_device_on_wrong_net) in its analog configuration, and the gain network's slip (gain_unit_shorted, a strap across one unit of R4a's P string) in its own, judged by its ratio row and by LVS.
     - Met. LVS of fantrace_bias fails with the bias's slip (VCN feed's drain on VBN). The gain network's slip moves its ratio row to -32,258 ppm at every corner. The finding itself did not hold for the sign-off tool's LVS, which compares merged resistor lengths within 1% and stops merging a leg's two strings once they differ, so it fails the slip as well (Design notes, Layout).
   * - S1
     - At eoffset = +0.05 V, A2 sinks 8.7 uA at tt (9.8 uA at ff_hot) through its bridge leg and R1. A class-A output whose M9 runs at a third of today's current sinks only 6.7 uA at tt and 5.1 uA at ss_cold, so A2 would leave its loop and the gain rows fail.
     - Serious
     - The lower-current section is withdrawn from the plan. The op amps keep their currents (M9 of A1 and A2 needs at least 10 uA at ss_cold).
     - Nothing new. The gain rows at eoffset +0.05 V at every corner would catch a cut.
     - Withdrawn, currents unchanged. Gain 9.9661 to 9.9921 V/V over the corners, supply current 125.8 uA at tt.
   * - S2
     - The lead-off sources' scale of 1/500 of I_B fits the 3 to 8 nA window only at today's bias current. I_B goes as T/R, 0.76 of its tt value at ss_cold and 1.35 at ff_hot, and with the bias cut to 8 uA the sources fell to 1.9 to 3.4 nA.
     - Serious
     - The bias keeps its current, and the sources are scaled from VBP by ratios of like units: a long copy of the bias mirror (I_B / 9.4, within 2% over the corners), a six-to-one nfet mirror and a nine-to-one pfet mirror, centred at 5 nA at tt.
     - Row lead_off_current at every corner (whole macro, both electrodes on), and row leadoff_alone_source_current in the lead-off block's own configuration (each source into 0.5 V, every corner).
     - Met. 4.98, 3.72 and 6.76 nA in the macro at tt, ss_cold and ff_hot, and 4.99, 3.72 and 6.85 nA for the block alone. 4.04 to 6.37 nA over the ranges' crossings (Crossings record).
   * - S3
     - Halving the folded branches takes the common-mode loop's gain margin from 12.2 dB to about 9.7 dB at ff_hot, and halving the tail alone would likely cost the stretch CMRR row its 1 dB.
     - Serious
     - Withdrawn with S1. The op amp cell is unchanged.
     - Nothing new. gain_margin_input_cm and cmrr_50hz_stretch would catch a cut.
     - Withdrawn, cell unchanged. Gain margin of the input common-mode loop 12.2 dB at ff_hot, stretch CMRR row met at 86.0 dB on this draw.
   * - K1
     - The highest input with its electrode on left out the bias electrode's drop from both sources (up to 10 mV) and the lead's own drop (5 mV at 8 nA). It is about 0.97 V.
     - Minor
     - The threshold is placed against 0.97 V.
     - The leadoff_quiet bench, which prints the input's peak beside the flags (row lead_off_quiet, every corner).
     - Met. The input peaks at 0.956 to 0.962 V, and the flags stay below 0.2 uV.
   * - K2
     - A threshold from a pfet's Vsg moves by about 0.18 V from tt to ss_cold, which eats the margin.
     - Minor
     - The threshold is 18/24 of VDD from a divider of 24 res_high_po units, opened at its foot while the block is off.
     - The model bench's transistor run, which prints the rising threshold as a fraction of VDD at each corner; rows lead_off_detect and lead_off_quiet.
     - Met. 0.764, 0.761 and 0.765 VDD at tt, ss_cold and ff_hot (a 50 V/s ramp). Detection 1.55 to 2.06 ms, quiet flags below 0.2 uV.
   * - K3
     - A p-channel comparator input has no tail headroom at a 1.2 V threshold at ss_cold (1.22 + 0.62 V > 1.62 V).
     - Minor
     - The comparators have n-channel pairs.
     - Row lead_off_detect at ss_cold and at the crossings at 1.62 V.
     - Met. 2.06 ms at ss_cold, 1.21 to 1.80 ms at the 1.62 V crossings (Crossings record).
   * - K4
     - The pin also carries the input pair's gate once A1 saturates, about 15 pF in all, which slows detection.
     - Minor
     - The detect target is 5 ms, against the 10 ms row.
     - Row lead_off_detect at every corner, 10 pF on each pin in the bench.
     - Met. 1.55 to 2.06 ms. The pin behaves as about 10 pF, so the saturated input pair adds little.
   * - K5
     - On reconnection the pin's charge shifts the electrode's Cp by about 4 mV, which relaxes in about 10 ms. An electrode that leaves the skin takes its interface with it.
     - Minor
     - The bench's switch sits between the electrode's lead terminal and the pin, and the release row reads the flag and OUT's return to 1.5 mV together.
     - Row lead_off_release at every corner, and the both-leads case in the mode-change record.
     - Met. 2.22 to 4.79 ms. With both leads open together OUT stays near REF, and the release is the flags' fall alone (4 to 11 us, Mode-change record).
   * - K6
     - idle_off prints the power-down and both input currents from one run, so LOEN high would spoil the input-current rows and LOEN low would leave the block out of the power-down rows.
     - Minor
     - idle_off takes LOEN as a parameter. The power-down rows run with LOEN high and the input-current rows with LOEN low.
     - Rows power_down_current_typical and power_down_current (lead_off=1), input_current_on and input_current_off (lead_off=0).
     - Met. 0.0011 uA at tt and 0.127 uA at worst with LOEN high, input currents 0.005 nA (EN high) and 0.063 nA (EN low) at worst.
   * - K7
     - The quiet deck's 0.4 V mains peak starves the op amps' tails at ss_cold.
     - Minor
     - The leadoff_quiet deck reads the flags and the input's peak, and no OUT figure.
     - Row lead_off_quiet at every corner.
     - Met.
   * - K8
     - A pfet of W = 0.42, L = 20 stops ngspice at ss.
     - Minor
     - Every pfet of the source chain is at least 1 um wide (the feed W = 8, the mirror and sources W = 5).
     - Reading the schematic; row lead_off_current at ss_cold.
     - Met. 3.72 nA at ss_cold.
   * - K9
     - The new pins change the macro's port list, so every deck, the model's ports, the datasheet's example and the Verilog view must change together.
     - Minor
     - LOEN, LOFFP and LOFFN are the last three ports everywhere, and the macro gains a port-only Verilog view.
     - The unit test that the Verilog view's ports, the LEF's pins and the subcircuit's ports are one set (fails on a missing or an extra pin); LVS of the whole macro (17 ports).
     - Met. The test passes and the macro's LVS matches 17 ports.
   * - K10
     - A fault reruns its row at every corner, so faults must aim at short decks.
     - Minor
     - The comparator fault is judged by lead_off_quiet (25 ms), and the leadoff deck is 40 ms.
     - The fault leadoff_inputs_swapped (schematic and layout script together), and leadoff_source_missing in the block's configuration; CI's CPU time.
     - Met. The comparator fault drives LOFFP to VDD at every corner (1.62 to 1.98 V against 0.2 V), and LVS fails with the source left out. The CI run named in the README took 218 core-minutes of user time, above the 180 that CI may take (README, Open items).
   * - E1
     - CMRR figures and stretch claims lacked their condition, zero electrode offset. An offset separates A1 and A2.
     - Minor
     - Each names its offset.
     - cmrr bench, eoffset ±0.05 V, outside CI.
     - Stretch missed, 70 dB met (working-tree runs, datasheet, Common-mode rejection).
