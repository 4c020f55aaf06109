# fantrace datasheet

fantrace amplifies the difference between two biopotential electrodes by 10 V/V around an output reference. It is DC-coupled, takes a ±50 mV electrode offset, and has its input offset trimmed once at production test by a 7-bit code on static pins. It is a SKY130 hard macro for one 1.62 to 1.98 V rail, built from three copies of one op amp cell, a res_high_po gain network and a beta-multiplier bias, and delivered as GDS and LEF on an outline of 715.78 x 732.75 um (Layout, Hard macro). A pin EN powers it down to leakage between recordings.

Unless a line says otherwise, every figure comes from the CI sign-off run named in the README. In that run the three op amps, the bias and the gain network are the extracted netlists of their drawn layouts. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C), with eight fixed mismatch samples where a row asks for them. Figures from the Verilog-A model say so.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, 126 uA at tt |
| VSS | supply | ground |
| INP | input | non-inverting electrode input, common mode 0.5 V set by the bias electrode |
| INN | input | inverting electrode input |
| REF | input | output reference, 0.9 V, from a buffered source (it feeds R4 of the difference stage, so its source resistance adds to R4) |
| OUT | output | V(REF) + 10 (V(INP) - V(INN)), up to 20 pF |
| TRIM6 to TRIM0 | input, static | offset trim code of A1, offset binary, 64 at mid-scale; a pin reads 1 when tied to VDD. Ripple on a pin tied to VDD sets the supply rejection below a few hundred hertz (110 dB at tt, in a model bench run while designing, Design notes, Model). |
| EN | input | high runs the amplifier, low powers it down; a CMOS level on the VDD rail, gates only |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Input common mode | 0.5 V, from the bias electrode |
| Electrode offset | ±50 mV, differential |
| Output reference | 0.9 V, 10 Ohm source in the testbenches |
| Output load | 20 pF |
| Electrode (testbench model) | 1 kOhm in series with 620 kOhm parallel 4.7 nF |

## Performance

Rows marked (own) are project rows beside the specification's. The netlist column says what was simulated. "Extracted" means the three op amps, the bias and the gain network extracted from their layouts, joined by the top schematic. "Whole macro" means the extracted top cell, its routing included. "Model" means the fitted Verilog-A model.

| Parameter | Condition | Figure | Limit | Netlist |
|---|---|---|---|---|
| Gain at 40 Hz | tt, ±50 mV electrode offset | 9.9893 V/V at worst | 9.9 to 10.1 | extracted |
| Gain at 40 Hz | every corner, ±50 mV electrode offset | 9.9661 V/V at worst (ff_hot) | 9.9 to 10.1 | extracted |
| Input offset before trim | tt, 8 samples, code 64 | 1031 uV at worst | printed | extracted |
| Input offset after trim | tt, 8 samples, 27 C, 1.8 V | 74.1 uV at worst | 150 uV | extracted |
| Input offset after trim | each corner, no mismatch | 21.8 uV at worst (ff_hot) | 150 uV | extracted |
| Offset with the code kept | -20 and 85 C, 1.62 and 1.98 V, 8 samples | 116 uV at worst | 600 uV | extracted |
| Offset drift after trim | tt, 8 samples, -20 to 85 C, box method | 1.24 uV/C at worst | 2 uV/C (stretch) | extracted |
| PSRR at 100 kHz, input-referred | every corner | 52.3 dB at worst (ss_cold) | 40 dB | extracted |
| PSRR at 100 kHz, input-referred (own) | every corner | 51.7 dB at worst (ss_cold) | 40 dB | whole macro |
| CMRR at 50 Hz | 8 samples at every corner | 86.0 dB at worst (ff_hot) | 70 dB (85 dB stretch, met on this draw) | extracted |
| Input noise, 0.5 to 150 Hz | every corner, codes 0, 64, 127 | 3.07 uVrms at worst (ss_cold) | 5 uVrms | extracted |
| Supply current | tt | 125.8 uA | 260 uA | extracted |
| Phase margin, input op amps | every corner, common and differential mode | 64.8 deg at worst (ff_hot) | 55 deg | extracted |
| Phase margin, output op amp | every corner, 20 pF | 64.6 deg at worst (ff_hot) | 55 deg | extracted |
| Gain margin | every corner, every loop | 12.2 dB at worst (ff_hot) | 10 dB | extracted |
| Bias start-up | 10 us supply ramp | 20.0 us at worst (ss_cold) | 50 us | extracted |
| Model against transistors, PSRR at 100 kHz | every corner | 0.35 dB at worst (tt) | 3 dB | model against extracted |
| Model's own PSRR at 100 kHz (own) | every corner | 52.0 dB at worst (ss_cold) | 40 dB | model |
| Tail margin (own) | every corner, ±50 mV electrode offset | 231.2 mV at worst (ss_cold) | 50 mV | extracted |
| Tail margin (own) | tt at -20 C and 1.62 V | 303.6 mV | 50 mV | extracted |
| Trim span below and above mid-code (own) | every corner | 10.95 and 10.78 mV at worst (tt) | 6 and 5.9 mV | extracted |
| Trim step spread (own) | -20 and 85 C against 27 C, every corner | 2.3% at worst (ss_cold) | 5% | extracted |
| Op amp alone, phase and gain margin (own) | A1's common-mode loop, every corner | 63.8 deg and 12.5 dB at worst (ff_hot) | 55 deg, 10 dB | extracted op amp |
| Bias alone, start-up (own) | 10 us supply ramp, into the three op amps' gates | 17.2 us at worst (ss_cold) | 50 us | extracted bias |
| Gain network alone, first-stage gain and the legs' R4/R3 error (own) | every corner, DC | 5.000 V/V and 0 ppm | 4.975 to 5.025 V/V, ±100 ppm | extracted gain network |
| Macro area (own) | outline | 524,488 um2 | 600,000 um2 (550,000 um2 stretch) | drawn macro |
| Supply current, EN low (own) | tt, after a start and a power-down | 0.0011 uA | 0.1 uA | extracted |
| Supply current, EN low (own) | every corner | 0.127 uA at worst (ff_hot) | 1 uA | extracted |
| Input current (own) | every corner, EN high | 5.7e-5 nA at worst (ff_hot) | 1 nA | extracted |
| Input current (own) | every corner, EN low | 0.065 nA at worst (ss_cold) | 1 nA | extracted |
| Wake-up from EN (own) | every corner, after 200 us powered down | 16.9 us at worst (ss_cold) | 100 us | extracted |
| Model against transistors, wake-up (own) | every corner | 0.39% at worst (ff_hot) | 20% | model against extracted |

### Common-mode rejection

The cmrr bench prints, beside the total, each input op amp's input error under common mode, signed as it enters INP - INN, and the rest (the R3/R4 bridge, REF's source and A3). All are in ppm of the common mode, over the 8 samples of the CI run:

| Corner | A1 | A2 | Rest | Total |
|---|---|---|---|---|
| tt | -46.0 to -33.0 | 38.6 to 49.6 | -16.0 to 30.2 | -16.5 to 41.5 |
| ss_cold | -44.8 to -32.3 | 36.6 to 48.6 | -16.5 to 29.8 | -16.1 to 40.8 |
| ff_hot | -138.8 to -104.1 | 112.0 to 129.1 | -8.4 to 36.9 | -22.7 to 50.3 |

The common part of A1's and A2's shares is each follower's finite loop gain, and it cancels between them. At tt and ss_cold the worst samples read 87.6 and 87.8 dB, with A1, A2 and the bridge all of a size. At ff_hot (86.0 dB) the spread between A1 and A2 sets the worst sample: there the cascodes' Vt mismatch reaches the input through the pair's output conductance, and the folding nodes sit low to keep the pair's Vsd up (Design notes, Op amp). The bridge, R3 and R4 as two parallel strings of 5p73 units a leg, takes about 121,000 um2 of resistor body, and the rest (the bridge with REF's source and A3) stays within 37 ppm.

The stretch row (85 dB, or 56 ppm) is met on the CI run's draw of eight samples, with 1.0 dB to spare at ff_hot, and it should be read as met on that draw, not on every part. A second draw of 40 samples at ff_hot (`signoff sim signoff/fantrace.toml cmrr --corner ff_hot --samples 40 --seed 2`, every block extracted, a working-tree run on the same netlists as the CI run) read 86.5 dB at worst, with the total share from -40.7 to 47.1 ppm, a mean of 9.9 ppm and a standard deviation of 20.9 ppm. At that spread about 1.4% of parts would fall below 85 dB at ff_hot. The same draw with the network as schematic had read 85.4 dB at worst with a standard deviation of 27.1 ppm, because the extracted network brings its own resistors into the draw and every sample's mismatch moves. The specification's 70 dB (316 ppm) lies more than 14 standard deviations out.

## Power-down

EN high runs the amplifier. EN low parks every bias line (VBP at VDD, VBN, VCN and VBT at VSS), opens the bias start-up, and holds each op amp's driver gate at VDD and its sink gates at VSS. No source is then on, the three op amp outputs float, and out1, out2, pa, na and OUT rest at REF through the gain network, so the supply, REF and the inputs carry leakage alone. The trim code is held on its pins, so the trimmed offset holds after a wake-up without a new search.

| Quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| Supply current, EN low | 0.0011 uA | 0.00056 uA | 0.127 uA |
| Larger input current, EN low | 0.012 nA | 0.065 nA | 0.028 nA |
| Larger input current, EN high | 3.2e-5 nA | 3.8e-5 nA | 5.7e-5 nA |
| REF current, EN low | 0.12 nA | 0.13 nA | 109 nA |
| OUT - REF, EN low | 0.07 mV | -0.02 mV | 27.4 mV |
| Wake-up, after 200 us powered down | 14.1 us | 16.9 us | 10.8 us |

The currents come from the idle_off bench, a transient that starts the macro with EN high, pulls EN low at 100 us and reads the currents over the last 200 us of 1 ms (the input pins through zero-volt probes). At ff_hot about 0.1 uA of leakage from the supply reaches the gain network and flows out through REF, which lifts OUT by 27 mV while powered down. EN rising restarts the bias through its start-up, exactly as a supply ramp does. The wake-up time runs from EN's rising edge to the last time OUT leaves a band of 1.5 mV (150 uV at the input) about its settled value, with the inputs shorted at the body and the code at 64. OUT passes through that band on its way, since it falls by about 0.9 V and overshoots while the loops start:

![Wake-up transient](wake.png)

The mode changes outside CI are recorded in doc/records/modes.md (`make modes`, every block extracted). After a 1 us power-down the core restarts and OUT settles within 9.8 to 15.6 us, and with EN held low through the supply ramp within 12.1 to 19.4 us, over tt, ss_cold, ff_hot and tt at -20 C and 1.62 V. Under the 40 Hz test signal on a 50 mV electrode offset, the gain over two periods from 100 us after a 1 ms power-down reads 9.966 V/V at worst (ff_hot), the same as without the power-down.

## Offset trim

The trim DAC of A1 steers 128 unit currents between the two folding nodes. Code k sends k units to one side and 128 - k to the other, so code 64 is balanced, and raising the code raises V(OUT) - V(REF). The unit current follows the input pair's transconductance over temperature, so the step holds within 2.3% from -20 to 85 C and a code found at 27 C holds.

Both offsets are referred to the input as (V(OUT) - V(REF)) / 10 with the inputs shorted. Over eight mismatch samples at tt the offset before trim (code 64) is 1031 uV at worst, and after trim 74.1 uV at worst. With the code kept, the worst over the samples at -20 and 85 C and at 1.62 and 1.98 V is 116 uV.

The trim procedure at production test is:

1. Power the part at 1.8 V and 27 C, with INP and INN shorted to the common-mode level (0.5 V) and REF at 0.9 V.
2. Set code 64 and read the input offset as (V(OUT) - V(REF)) / 10. This is the offset before trim.
3. Starting from code 0, set each bit from TRIM6 down to TRIM0 in turn. Keep the bit if the offset is then zero or below, clear it otherwise.
4. Read the offset at the code found and at the codes on either side of it, and keep whichever of the three gives the smallest magnitude.
5. Hold that code on TRIM6 to TRIM0 from then on. The offset read at it is the offset after trim.

`make trim` runs this procedure on the transistor netlist at tt and prints each step, the code and the residual offset.

The offset against every code at -20, 27 and 85 C comes from the model (doc/records/trim.md, generated by `make records`). On the card fitted at tt the step is 171.5 uV at 27 C, the code-64 step is the largest DNL at -0.23 LSB, the DAC is monotonic at all three temperatures, and the mean step moves by +1.6% at -20 C and +0.42% at 85 C. The model's bit weights come from one code each, so its DNL is the transistors' at tt without mismatch, and a part's own mismatch adds to it.

![Offset against trim code, Verilog-A model](records/trim_codes.png)

## Curves

The curves come from the curves bench and the model bench at tt (`make plots`, which runs both on the same netlists as the CI run), plotted by doc/plots.py. The PSRR curve is the differential gain over the VDD-to-output gain at each frequency, the definition that the PSRR rows use at 100 kHz. The dotted lines are the fitted model.

![Gain and supply rejection](gain_psrr.png)

![Input-referred noise density](noise.png)

## Behavioural model

model/fantrace.va is a Verilog-A model of the macro for OpenVAF, with the same pins in the same order as the subcircuit `fantrace`. It covers:

- the differential gain with two real poles, A(s) = gain / ((1 + s/p1)(1 + s/p2));
- the input offset against trim code, the mid-code offset plus the weights of the set bits less the MSB's, with square terms in temperature for the mid-code offset and for the step;
- the VDD-to-output gain with two zeros and two poles, H(s) = h0 (1 + s/z1)(1 + s/z2) / ((1 + s/p3)(1 + s/p4)), so the PSRR is |A| / |H|;
- input noise of density en^2 + kf / f^a (white_noise and flicker_noise, which ngspice's .noise reads);
- the supply current, the running current times an enable factor plus a fitted leakage;
- EN, read against half the supply and taken through two poles to a state whose steep tanh is the enable factor. The factor gates the signal path and the supply current, and while it is low OUT rests at REF through the network's fitted resistance, so the model shows the wake-up's dead time and its settling;
- the lead-off detection, a current source on each input and a flag for each input.

The lead-off part follows LOEN, read against half the supply as EN is, and acts only while the enable factor is up. Each input then draws leadoff_current from VDD into its electrode, rolled off by tanh((VDD - V) / leadoff_saturation) as the input nears VDD. Each flag is VDD times a tanh of its input about leadoff_threshold times VDD, 5 mV wide (flag_width), driven through 1 kOhm (flag_resistance). The model bench fits the current as the mean of the two inputs' with both electrodes on. The threshold and the saturation voltage come from a transient of the bias and lead-off blocks alone, in which each input in turn is ramped at 50 V/s from 0.6 VDD to VDD. The threshold is the input level at which the rising flag passes VDD / 2, and the saturation voltage follows from the level at which the source's current falls to half. The model has one threshold and no hysteresis, so its flag follows an input that hovers about the threshold, where the macro's comparator holds its state by its hysteresis. The running supply current is fitted with LOEN low, so it leaves out the comparators and the divider, and the sources make no noise in the model.

The model bench (`python3 -m fantrace.model`) fits the parameters to the transistor macro at each sign-off corner and then runs the model beside it. The card fitted at tt is model/fantrace_tt.spice, copied there by `make records`. In the CI run the model's PSRR at 100 kHz was within 0.353 dB (tt), 0.335 dB (ss_cold) and 0.255 dB (ff_hot) of the transistors', its gain within 0.002%, its noise from 0.5 to 150 Hz within 0.001 uVrms, its offset at the fitted codes within 37 uV, and its wake-up within 0.39% (14.19, 17.02 and 10.74 us against 14.15, 16.99 and 10.70 us). Its power-down current is fitted to the transistors' at each corner. The largest offset error is at code 127, where the DAC's bits do not add exactly.

The lead-off part was compared in `signoff sim signoff/fantrace.toml model` runs of a41f3c4 at tt, ss_cold and ff_hot, with every block extracted. The model's lead-off current agreed with the transistors' to the printed 0.1 pA (4.9925, 3.7241 and 6.8492 nA), and its threshold to the printed 0.01 mV (0.7637, 0.7606 and 0.7651 of VDD). The fitted saturation voltages were 33.2, 28.9 and 38.6 mV.

To use the model in a top-level ngspice run:

```
openvaf model/fantrace.va -o fantrace.osdi      # or make model, into build/

* deck
.include model/fantrace_tt.spice
Nfantrace vdd 0 inp inn ref out trim6 trim5 trim4 trim3 trim2 trim1 trim0 en loen loffp loffn fantrace_fit

.control
pre_osdi fantrace.osdi
...
.endc
```

An OSDI device's name must start with N. EN is tied to VDD for normal operation and draws no current. Driven low, the model powers down after a short delay, OUT rests at REF through off_resistance and the supply draws supply_leakage. Driven high again, OUT is first pulled toward VSS and then settles within the wake-up time fitted at the card's corner. LOEN is tied to VSS unless lead-off detection is wanted, and draws no current either. The enable state's two poles are symmetric, so after EN falls the model keeps its running current for several microseconds, where the macro parks in well under one. The card's parameters hold at the corner they were fitted at. Temperature moves only the offset terms, and the supply only through H(s). The model has no output swing limit, slew rate or input current beyond the lead-off sources, and its noise sources are silent in transient, like the kit's devices, so a transient that needs noise adds it as a seeded source (doc/records/ecg.md shows how).

### Long records on the model

Two records are too long for CI and run on the model with `make records`. Their results are committed with the date and the command in their first line.

| Record | Figures (model, card fitted at tt) |
|---|---|
| doc/records/trim.md, offset at all 128 codes at -20, 27 and 85 C | code 64 found at 27 C, 16.7 uV after trim, 14.6 and 22.9 uV with the code kept at -20 and 85 C, step spread 1.6% |
| doc/records/ecg.md, 10 s of a 1 mVpp ECG-like wave on a 50 mV electrode offset with a seeded noise source | gain 9.998 V/V, input noise 2.45 uVrms from 0.5 to 150 Hz, 34.8 dB signal-to-noise ratio |

## Layout

The op amp with its trim DAC is one cell of 313.5 x 213.2 um (66,844 um2), used three times. Its EN and ENB ports, like the rest, are on metal at its left edge, and the two park switches stand beside M8 and at the end of the sink row. From the bottom, the rows hold the folding sinks with the replica sink, the cascodes and the output current source, the DAC array, the input pair with the tail, and the mirror with the output driver. Cc is a 3 x 3 array of MIM units at the right. The input pair is common-centroid (ABBA over BAAB) in its own n-well on TAIL, with a dummy at both ends of each row, and the DAC's 128 units sit in a regular array with a ring of dummies, each bit spread about the array's centre.

![fantrace_opamp layout](layout.png)

The bias is one cell of 105.7 x 122.6 um (12,957 um2). VDD runs along its top and VSS along its bottom, and its eight ports (VDD, VSS, VBP, VBN, VCN, VBT, EN and ENB) are on metal2 at its right edge. From the bottom, it holds the core's n-channel pair (the two diode units at the centre, eight wide units each side, a dummy at both ends), the three resistor strings side by side with a dummy at both ends of each, the VCN bypass capacitors, the VCN reference and the small devices (the VBN reference, the parks, the EN inverter, the CTAT sense and follower, the start-up), the 48 VBT reference units as an 8 x 6 array in a ring of dummies, the CTAT mirror turned on its side with its diode units in the middle, and the p-channel row on VBP in one VDD well (the mirror pair at the centre, the feeds beside it, a dummy at both ends, then the VBP park and the kick pull with its series switch).

![fantrace_bias layout](bias_layout.png)

The gain network is one cell of 654.2 x 245.5 um (160,611 um2). Its 96 bridge units (5p73, l = 220) stand in two rows of 48 with a dummy tied to VSS at both ends of each. The left row holds each leg's string P and the right row its string Q. Each row holds twelve groups of four units, whose resistors run R4, R3, R4 four times over, and each group alternates the a and b legs in mirrored pairs (a b b a), so every leg's units share one centroid on the cell's axis. The right row is the left row with a and b exchanged. The ten first-stage units (1p41, l = 53) stand between the rows on the axis as one row, R1a, Rg and R1b mirrored about Rg, with a dummy at both ends. Every series hop of a string rises to that string's own metal2 track and back, so every leg has the same straps and contacts. The network's ports are on metal3 at its bottom edge, and REF and OUT at its top edge.

![fantrace_gain layout](gain_layout.png)

### Hard macro

The whole macro is one cell of 715.78 x 732.75 um (524,488 um2), within the 0.6 mm2 budget and the 0.55 mm2 target. A1 and A2 form the bottom row as mirror images about the axis between INP and INN, so that fb1 and fb2, out1 and out2 and their routes to the network are matched pairs. A3 and the bias sit in the middle row on either side of the input channel, and the gain network spans the top. VSS (outside) and VDD (inside) run as two 8 um rings of metal4 round the edge, and a p-tap guard ring tied to VSS encloses A1, A2 and the channel. The first-stage outputs leave the Cc buses of A1 and A2 in metal4 and run as a mirrored pair up the channel to the network.

![fantrace macro layout](macro_layout.png)

| Pin | Edge | Metal | Place (um from the lower left) |
|---|---|---|---|
| VSS | all four | metal4 | outer ring, 1 to 9 um in |
| VDD | all four | metal4 | inner ring, 11 to 19 um in |
| INP | bottom | metal3 | x = 355.39, 1 um wide |
| INN | bottom | metal3 | x = 361.39, 1 um wide |
| REF | top | metal3 | x = 661.5, 1 um wide |
| OUT | top | metal3 | x = 673.5, 1 um wide |
| TRIM6 to TRIM0 | left | metal2 | y = 240.525 to 246.525 at a 1 um pitch, 0.4 um wide |
| EN | left | metal2 | y = 247.525, 0.4 um wide |

VSS shields run beside and between INP and INN inside the macro, from the VSS ring at the bottom edge up to A1 and A2. The LEF (build/fantrace.lef, CLASS BLOCK) is written by Magic in the same run as the GDS, with each pin on its metal and everything else as obstruction on metal1 to metal4. Metal5 is left free for the chip's grid, which lands on the rings from any side. Signals should not cross the input channel (x = 336 to 380 um, from the bottom edge to y = 240 um) or the op amps in metal5, and INP and INN should reach the bottom edge as a pair away from digital routing. REF feeds R4 of the difference stage (100 kOhm a leg), so its source resistance unbalances the bridge: 10 Ohm costs 1e-4 of R4, which alone would hold the CMRR to about 104 dB (by hand).
