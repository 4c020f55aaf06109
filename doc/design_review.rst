Design review
=============

The plan (fantrace architecture) was reviewed before any circuit work by reviewers who had only the specification and the plan, and a second reading of the plan added two cases (C1, C2). Each finding below names the test or run that covers it and its present result. Results are from the CI run described in the README (schematic netlists, estimated wire loads, nothing extracted yet) unless the entry says otherwise.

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
     - Met. Least tail margin 230.6 mV at ss_cold (eoffset +0.05 V), 302.6 mV at tt, -20 C, 1.62 V. Gain 9.9889 at ss_cold.
   * - R2
     - With 50 kOhm units the follower loop closes through 200 kOhm into 1 to 5 pF of gate, a pole at 0.15 to 0.85 MHz inside a 1 MHz crossover. Phase margin fails at ss_cold.
     - Serious
     - 12.5 kOhm units (R1 = 50 kOhm, R3 || R4 = 33 kOhm), and the feedback pole at least three times above crossover at ss_cold.
     - loop_input (common and differential mode) and loop_output on the whole macro at every corner, with the pair at its final size.
     - Met. Least phase margin 74.0 deg (common mode, ff_hot), least gain margin 16.7 dB. The pole sits 3.6 times above crossover at ss_cold (op amp run, stand-in bias).
   * - R3
     - A DAC fed from the PTAT pair current has a step that grows with T while the offset it cancels is flat, leaving 3.3 uV/C per mV trimmed and failing the held-offset row for about one sample set in three.
     - Serious
     - VBT from a current that tracks gm(M1), so the DAC step in volts stays within 5% from -20 to 85 C. The plan's rule (I_T x T / I_B flat) assumed a pair in weak inversion. This pair is not, so the rule is now the step itself (see the design notes).
     - Row trim_lsb_spread (dac bench, every corner); the unit test of a synthetic DAC whose step scales with T (flat 3 mV leaves 0.58 mV at 85 C); rows offset_held and offset_held_mismatch on 8 samples.
     - Met. Step spread 2.3% at worst (ss_cold). Held offset 156 uV at worst of 8 samples (limit 600). Unit test passes.
   * - R4
     - A3 was counted at 0.5 uVrms where it reaches the input times 0.3 (0.85 uVrms), and the DAC's noise grows with the trim. The total reached 4.0 to 4.6 uVrms against a 4 uVrms target.
     - Minor
     - New split (A1, A2 2.5 each, A3 0.85, network 0.3, DAC 0.8), and a large VBT reference (48 units at 0.4 uA).
     - The noise bench, which prints each block's share and runs at codes 0, 64 and 127 at every corner in CI (C1).
     - Met. 3.16 uVrms at worst (ss_cold, code 0). At tt and code 64: A1 and A2 1.76 each, their DACs 0.45 each, A3 0.53, network 0.25.
   * - R5
     - The DAC current was given as a few hundred nA where 6 mV x gm1 is 0.9 to 1.8 uA, so a DAC sized from it would span 3 to 6 times short.
     - Minor
     - DAC current from gm1 at the chosen bias (8.3 nA a unit at tt).
     - Rows trim_span_low and trim_span_high (dac bench, every corner).
     - Met. Span 11.0 mV below and 10.9 mV above mid-code at the worst corner (tt).
   * - R6
     - A plain binary search can stop a full step from the best code, 141 uV with a DNL gap at the MSB.
     - Minor
     - The search ends by comparing the codes on either side of its result and keeps the smallest offset.
     - Unit tests of a synthetic DAC with a gap at the MSB, offsets of both signs, against every code, and a test that plain binary search misses there; rows offset_trimmed and offset_trimmed_mismatch.
     - Met. Tests pass. Trimmed offset 89.7 uV at worst of 8 samples (limit 150).
   * - R7
     - 384 DAC gates put tens of pF on VBT. From a reference at one unit's current it settles in about half a millisecond, so a trim could compare codes mid-settling.
     - Minor
     - VBT's reference carries 0.4 uA (48 units), with a precharge during start-up, and the start-up figure is the last of the four lines to settle.
     - The startup bench, which prints each line's settling and the last as bias_settle_us, and the planted fault that removes the start-up device.
     - Met. 15.0 us at worst (ss_cold), VBT 13.2 us at tt. The fault makes the row fail (120 us window at tt, 78.5 us at ff_hot).
   * - C1
     - The noise deck ran at mid-code, where VBT's noise splits equally between X1 and X2 and cancels. A trimmed part sees the trim voltage times the relative noise of VBT.
     - Minor
     - The noise deck runs at codes 0, 64 and 127 and prints the largest as noise_uvrms.
     - The noise row at every corner.
     - Met. Codes 0 and 127 read about 10% above mid-code (2.91 against 2.63 uVrms at tt).
   * - C2
     - PSRR at 100 kHz had no defined reference gain. Dividing by 10 instead of the actual signal gain at 100 kHz reads about 7 dB better.
     - Minor
     - psrr_100k_db is the differential gain at 100 kHz over the VDD-to-OUT gain at 100 kHz, both measured in one deck. The model bench must use the same definition when it is built.
     - The psrr row at every corner; the model bench is listed in signoff/pending.
     - Met on the schematic. 51.1 dB at worst (ss_cold). The model is not built yet.
