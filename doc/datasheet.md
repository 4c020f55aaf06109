# fantrace datasheet

fantrace amplifies the difference between two biopotential electrodes by 10 V/V around an output reference. It is DC-coupled, takes a ±50 mV electrode offset, and has its input offset trimmed once at production test by a 7-bit code on static pins. It is a SKY130 hard macro for one 1.62 to 1.98 V rail, built from three copies of one op amp cell, a res_high_po gain network, a beta-multiplier bias and a lead-off detector, and delivered as GDS, LEF and a port-only Verilog view on an outline of 715.78 x 766.975 um (Layout, Hard macro). A pin EN powers it down to leakage between recordings, and a pin LOEN turns on DC lead-off detection with a flag for each electrode.

Unless a line says otherwise, every figure comes from the CI sign-off run named in the README. In that run the three op amps, the bias, the gain network and the lead-off block are the extracted netlists of their drawn layouts. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C), with eight fixed mismatch samples where a row asks for them. Figures from the Verilog-A model say so.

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
| LOEN | input | high (with EN high) turns on lead-off detection; a CMOS level on the VDD rail, gates only |
| LOFFP | output | high while INP's electrode is off; a CMOS level on the VDD rail, 100 fF in the testbenches |
| LOFFN | output | high while INN's electrode is off, as LOFFP |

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

Rows marked (own) are project rows beside the specification's. The netlist column says what was simulated. "Extracted" means the three op amps, the bias, the gain network and the lead-off block extracted from their layouts, joined by the top schematic. "Whole macro" means the extracted top cell, its routing included. "Model" means the fitted Verilog-A model.

| Parameter | Condition | Figure | Limit | Netlist |
|---|---|---|---|---|
| Gain at 40 Hz | tt, ±50 mV electrode offset | 9.9893 V/V at worst | 9.9 to 10.1 | extracted |
| Gain at 40 Hz | every corner, ±50 mV electrode offset | 9.9661 V/V at worst (ff_hot) | 9.9 to 10.1 | extracted |
| Input offset before trim | tt, 8 samples, code 64 | 1031 uV at worst | printed | extracted |
| Input offset after trim | tt, 8 samples, 27 C, 1.8 V | 74.1 uV at worst | 150 uV | extracted |
| Input offset after trim | each corner, no mismatch | 21.8 uV at worst (ff_hot) | 150 uV | extracted |
| Offset with the code kept | -20 and 85 C, 1.62 and 1.98 V, 8 samples | 116 uV at worst | 600 uV | extracted |
| Offset drift after trim | tt, 8 samples, -20 to 85 C, box method | 1.24 uV/C at worst | 2 uV/C (stretch) | extracted |
| PSRR at 100 kHz, input-referred | every corner | 52.1 dB at worst (ss_cold) | 40 dB | extracted |
| PSRR at 100 kHz, input-referred (own) | every corner | 51.3 dB at worst (ss_cold) | 40 dB | whole macro |
| CMRR at 50 Hz | 8 samples at every corner, no electrode offset | 86.0 dB at worst (ff_hot) | 70 dB (85 dB stretch, met on this draw with no electrode offset, missed with a 50 mV electrode offset) | extracted |
| Input noise, 0.5 to 150 Hz | every corner, codes 0, 64, 127 | 3.07 uVrms at worst (ss_cold) | 5 uVrms | extracted |
| Supply current | tt | 125.8 uA | 260 uA | extracted |
| Phase margin, input op amps | every corner, common and differential mode | 64.8 deg at worst (ff_hot) | 55 deg | extracted |
| Phase margin, output op amp | every corner, 20 pF | 64.6 deg at worst (ff_hot) | 55 deg | extracted |
| Gain margin | every corner, every loop | 12.2 dB at worst (ff_hot) | 10 dB | extracted |
| Bias start-up | 10 us supply ramp | 20.3 us at worst (ss_cold) | 50 us | extracted |
| Model against transistors, PSRR at 100 kHz | every corner | 0.42 dB at worst (tt) | 3 dB | model against extracted |
| Model's own PSRR at 100 kHz (own) | every corner | 51.7 dB at worst (ss_cold) | 40 dB | model |
| Tail margin (own) | every corner, ±50 mV electrode offset | 231.6 mV at worst (ss_cold) | 50 mV | extracted |
| Tail margin (own) | tt at -20 C and 1.62 V | 304.0 mV | 50 mV | extracted |
| Trim span below and above mid-code (own) | every corner | 10.95 and 10.78 mV at worst (tt) | 6 and 5.9 mV | extracted |
| Trim step spread (own) | -20 and 85 C against 27 C, every corner | 2.3% at worst (ss_cold) | 5% | extracted |
| Op amp alone, phase and gain margin (own) | A1's common-mode loop, every corner | 63.8 deg and 12.5 dB at worst (ff_hot) | 55 deg, 10 dB | extracted op amp |
| Bias alone, start-up (own) | 10 us supply ramp, into the three op amps' gates | 17.2 us at worst (ss_cold) | 50 us | extracted bias |
| Gain network alone, first-stage gain and the legs' R4/R3 error (own) | every corner, DC | 5.000 V/V and 0 ppm | 4.975 to 5.025 V/V, ±100 ppm | extracted gain network |
| Macro area (own) | outline | 548,985 um2 | 600,000 um2 (550,000 um2 stretch) | drawn macro |
| Supply current, EN low (own) | tt, LOEN high, after a start and a power-down | 0.0011 uA | 0.1 uA | extracted |
| Supply current, EN low (own) | every corner, LOEN high | 0.127 uA at worst (ff_hot) | 1 uA | extracted |
| Input current (own) | every corner, EN high, LOEN low | 0.0050 nA at worst (ff_hot) | 1 nA | extracted |
| Input current (own) | every corner, EN low, LOEN low | 0.063 nA at worst (ss_cold) | 1 nA | extracted |
| Wake-up from EN (own) | every corner, after 200 us powered down | 16.6 us at worst (ss_cold) | 100 us | extracted |
| Model against transistors, wake-up (own) | every corner | 0.39% at worst (ff_hot) | 20% | model against extracted |
| Lead-off source current (own) | every corner, both electrodes on, LOEN high | 3.72 to 6.76 nA | 3 to 8 nA | extracted |
| Lead-off detection (own) | every corner, each lead in turn, 10 pF on each pin | 2.06 ms at worst (ss_cold) | 10 ms | extracted |
| Lead-off release (own) | every corner, flag low and OUT back within 1.5 mV | 4.79 ms at worst (ss_cold) | 20 ms | extracted |
| Lead-off flags with both electrodes on (own) | every corner, +50 mV offset, 0.4 V peak of 50 Hz on the body | 0.14 uV at worst (ss_cold) | 0.2 V | extracted |
| Lead-off offset step (own) | every corner, 51 kOhm parallel 47 nF in INP's lead | 0.348 mV at worst (ff_hot) | 1 mV | extracted |
| Input noise with LOEN high (own) | every corner, codes 0, 64, 127 | 3.08 uVrms at worst (ss_cold) | 5 uVrms | extracted |
| Supply current with LOEN high (own) | tt | 126.6 uA | 260 uA | extracted |
| Model against transistors, lead-off current (own) | every corner | 0% (see Behavioural model) | 10% | model against extracted |
| Lead-off block alone, source current (own) | every corner, into 0.5 V | 3.72 to 6.85 nA | 3 to 8 nA | extracted lead-off block, schematic bias |

### Common-mode rejection

The cmrr bench prints, beside the total, each input op amp's input error under common mode, signed as it enters INP - INN, and the rest (the R3/R4 bridge, REF's source and A3). All are in ppm of the common mode, over the 8 samples of the CI run, with no electrode offset:

| Corner | A1 | A2 | Rest | Total |
|---|---|---|---|---|
| tt | -46.0 to -33.0 | 38.6 to 49.6 | -16.0 to 30.2 | -16.5 to 41.4 |
| ss_cold | -44.8 to -32.3 | 36.6 to 48.6 | -16.5 to 29.7 | -16.1 to 40.7 |
| ff_hot | -138.8 to -104.1 | 112.0 to 129.1 | -8.4 to 36.9 | -22.7 to 50.3 |

The common part of A1's and A2's shares is each follower's finite loop gain, and it cancels between them while both sit at the same operating point. At tt and ss_cold the worst samples read 87.7 and 87.8 dB, with A1, A2 and the bridge all of a size. At ff_hot (86.0 dB) the spread between A1 and A2 sets the worst sample: there the cascodes' Vt mismatch reaches the input through the pair's output conductance, and the folding nodes sit low to keep the pair's Vsd up (Design notes, Op amp). The bridge, R3 and R4 as two parallel strings of 5p73 units a leg, takes about 121,000 um2 of resistor body, and the rest (the bridge with REF's source and A3) stays within 37 ppm.

The stretch row (85 dB, or 56 ppm) is met on the CI run's draw of eight samples with no electrode offset, with 1.0 dB to spare at ff_hot, and it should be read as met on that draw, not on every part. A second draw of 40 samples at ff_hot (`signoff sim signoff/fantrace.toml cmrr --corner ff_hot --samples 40 --seed 2`, every block extracted, the lead-off block included, a working-tree run on the same netlists as the CI run) read 86.5 dB at worst, with the total share from -40.7 to 47.1 ppm, a mean of 9.9 ppm and a standard deviation of 20.9 ppm. At that spread about 1.4% of parts would fall below 85 dB at ff_hot with no electrode offset. The same draw with the network as schematic had read 85.4 dB at worst with a standard deviation of 27.1 ppm, because the extracted network brings its own resistors into the draw and every sample's mismatch moves. With no electrode offset, the specification's 70 dB (316 ppm) lies more than 14 standard deviations out.

A 50 mV electrode offset moves A1 and A2 apart, and their common-mode errors, which are steep at ff_hot, no longer cancel. With +50 mV on INP, at ff_hot the CMRR then falls below the 85 dB stretch on every sample. The cmrr bench with eoffset at -0.05 and +0.05 V (`--at eoffset=-0.05,0.05`), on the CI run's eight samples at each corner and code 64, read 83.8, 83.7 and 75.1 dB at worst with +50 mV (tt, ss_cold, ff_hot) and 88.9, 89.3 and 77.2 dB with -50 mV. At tt and ss_cold one sample of the eight falls below 85 dB with +50 mV. The second draw's 40 samples at ff_hot with +50 mV (`--samples 40 --seed 2 --at eoffset=0.05`) read 73.2 to 83.9 dB, with a total share of 147 ppm on average and a standard deviation of 30.0 ppm, so the specification's 70 dB is met with the offset on both draws and lies 5.6 standard deviations from the mean of the second. These are working-tree runs of `signoff sim` on the same netlists as the CI run, every block extracted. The CI rows run with no electrode offset.

## Power-down

EN high runs the amplifier. EN low parks every bias line (VBP at VDD, VBN, VCN and VBT at VSS), opens the bias start-up, and holds each op amp's driver gate at VDD and its sink gates at VSS. No source is then on, the three op amp outputs float, and out1, out2, pa, na and OUT rest at REF through the gain network, so the supply, REF and the inputs carry leakage alone. The trim code is held on its pins, so the trimmed offset holds after a wake-up without a new search.

| Quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| Supply current, EN low, LOEN high | 0.0011 uA | 0.00059 uA | 0.127 uA |
| Larger input current, EN low, LOEN low | 0.013 nA | 0.063 nA | 0.062 nA |
| Larger input current, EN high, LOEN low | 0.0011 nA | 0.0013 nA | 0.0050 nA |
| REF current, EN low | 0.12 nA | 0.13 nA | 109 nA |
| OUT - REF, EN low | 0.07 mV | -0.02 mV | 27.4 mV |
| Wake-up, after 200 us powered down | 13.9 us | 16.6 us | 10.2 us |

The currents come from the idle_off bench, a transient that starts the macro with EN high, pulls EN low at 100 us and reads the currents over the last 200 us of 1 ms (the input pins through zero-volt probes). The power-down rows run with LOEN high, so that they include the lead-off block, and the input-current rows with LOEN low. At ff_hot about 0.1 uA of leakage from the supply reaches the gain network and flows out through REF, which lifts OUT by 27 mV while powered down. It is the subthreshold current of the three output drivers M8, about 36 nA each with their gates parked at VDD (Design notes, Power-down). EN rising restarts the bias through its start-up, exactly as a supply ramp does. The wake-up time runs from EN's rising edge to the last time OUT leaves a band of 1.5 mV (150 uV at the input) about its settled value, with the inputs shorted at the body and the code at 64. OUT passes through that band on its way, since it falls by about 0.9 V and overshoots while the loops start:

![Wake-up transient](wake.png)

The mode changes outside CI are recorded in doc/records/modes.md (`make modes`, every block extracted). After a 1 us power-down the core restarts and OUT settles within 9.5 to 15.4 us, and with EN held low through the supply ramp within 11.8 to 19.2 us, over tt, ss_cold, ff_hot and tt at -20 C and 1.62 V. Under the 40 Hz test signal on a 50 mV electrode offset, the gain over two periods from 100 us after a 1 ms power-down reads 9.966 V/V at worst (ff_hot), the same as without the power-down.

## Lead-off detection

With LOEN and EN high, two matched sources pull INP and INN toward VDD with 5 nA each, and a comparator on each input raises its flag (LOFFP for INP, LOFFN for INN) while the input is above a threshold of about 0.76 VDD. While an electrode is on the skin, its source's current flows through it into the body and returns through the bias electrode, and the input moves by only about 3 mV. Once the electrode is off, nothing but the pin holds the input, the source charges it toward VDD, and the flag rises. The sources are scaled from the bias current by ratios of like devices, so they follow its spread over the corners. The threshold is a fixed fraction of VDD from a divider of res_high_po units, and each comparator has an n-channel input pair with cross-coupled loads for hysteresis. LOEN low or EN low turns the sources, comparators and divider off and holds both flags low, and the input-current figures of Power-down hold as they are.

| Quantity | tt | ss_cold | ff_hot | Limit (own) |
|---|---|---|---|---|
| Source current, both electrodes on | 4.98 nA | 3.72 nA | 6.76 nA | 3 to 8 nA |
| Rising threshold, fraction of VDD (model bench's transistor run, a 50 V/s ramp) | 0.764 | 0.761 | 0.765 | |
| Detection, lead opened to flag, 10 pF on the pin | 1.79 ms | 2.06 ms | 1.55 ms | 10 ms |
| Release, lead closed to flag low and OUT back within 1.5 mV | 3.14 ms | 4.79 ms | 2.22 ms | 20 ms |
| Highest flag with both electrodes on, +50 mV offset, 0.4 V peak of 50 Hz on the body | 0.017 uV | 0.14 uV | 0.025 uV | 0.2 V |
| Offset step as LOEN rises, 51 kOhm parallel 47 nF in INP's lead | 0.254 mV | 0.189 mV | 0.348 mV | 1 mV |
| Input noise, 0.5 to 150 Hz, LOEN high | 2.82 uVrms | 3.08 uVrms | 2.65 uVrms | 5 uVrms |
| Supply current, LOEN high | 126.6 uA | | | 260 uA |

The figures come from the leadoff, leadoff_quiet, leadoff_offset, noise and idle benches of the CI run, on the whole macro with every block extracted. The detection and release are the larger of the two leads, each opened for 6 ms and then closed in turn by a switch between the electrode's lead terminal and the pin, since an electrode that leaves the skin takes its interface with it. The block adds 0.8 uA to the supply at tt (126.6 against 125.8 uA). The hysteresis is 70, 58 and 79 mV at tt, ss_cold and ff_hot, from scratch runs of the block's schematic with the bias schematic (Design notes, Lead-off detection).

![One lead opened and closed](leadoff.png)

When INP's lead opens, the input runs toward VDD, A1 leaves its range and OUT goes to a rail. The flag says so, and nothing else is asked of OUT until the lead is back. On reconnection the pin's charge moves the electrode's capacitance by a few millivolts, which relaxes through its resistance, so OUT is back within 1.5 mV some milliseconds after the flag has fallen. With both leads off together both inputs rise alike, OUT stays near REF, and the release is the flags' fall alone.

The sources make an offset that a production trim with the inputs shorted cannot see. With both electrodes alike, their currents return together through the bias electrode and the inputs move alike. An imbalance between the two leads turns the current into a differential error, 5 nA times the difference of their impedances (0.254 mV at tt for 51 kOhm, 2.5 mV at OUT), plus the sources' mismatch times the electrode impedance. The trim sees neither, so a recording that needs the last millivolt turns LOEN off, or checks the leads with LOEN and records with it low. Raising or lowering LOEN while recording moves OUT by that step, which settles within 0.7 to 2.1 ms (Mode-change record).

The flags are defined once the bias runs. After EN rises with LOEN high, both flags stay low until the reference mirror runs, and a lead that is already off raises its flag 2.2 to 3.3 ms after EN rises. Through a supply ramp with LOEN tied high, the flags follow VDD for a few microseconds while VDD passes about 0.9 to 1.4 V, before the bias starts, and they are low from the end of the ramp (Mode-change record, which keeps this case as a miss). The chip should read them after its power-on reset.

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

The model bench (`python3 -m fantrace.model`) fits the parameters to the transistor macro at each sign-off corner and then runs the model beside it. The card fitted at tt is model/fantrace_tt.spice, copied there by `make records`. In the CI run the model's PSRR at 100 kHz was within 0.415 dB (tt), 0.402 dB (ss_cold) and 0.306 dB (ff_hot) of the transistors', its gain within 0.002%, its noise from 0.5 to 150 Hz within 0.001 uVrms, its offset at the fitted codes within 37 uV, and its wake-up within 0.39% (13.94, 16.78 and 10.22 us against 13.89, 16.75 and 10.18 us). Its power-down current is fitted to the transistors' at each corner. The largest offset error is at code 127, where the DAC's bits do not add exactly.

In the same CI run the model's lead-off current agreed with the transistors' to the printed 0.1 pA (4.9925, 3.7241 and 6.8492 nA at tt, ss_cold and ff_hot), and its threshold to the printed 0.01 mV (0.7637, 0.7607 and 0.7651 of VDD). Both are fitted from the same runs that they are compared with, so the agreement shows that the model's equations and its LOEN gate work, not how well the model follows the block elsewhere. The fitted saturation voltages were 33.2, 28.9 and 38.6 mV.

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

The lead-off block is one cell of 447.2 x 37.8 um (16,867 um2). Its divider lies flat in two rows of twelve units with a dummy at both ends, one row either side of the centre line, with VDD, the tap and the foot switch at the inner ends. Above it the p-channel row holds, in one VDD well, the sources and the nine diode units of their mirror (a dummy, four diode units, the INP source, a diode unit on the centre line, the INN source, four diode units, a dummy), with the long feed on VBP and the enable gate on either side. The two comparators stand at the cell's ends, the INN one the INP one mirrored device for device, so that INP and INN see nearly the same wiring capacitance (42.6 and 42.2 fF in the extraction of the CI run). INP and INN cross the cell on metal3 at x = -3 and +3 um from its centre line, as in the macro's input channel.

![fantrace_leadoff layout](leadoff_layout.png)

### Hard macro

The whole macro is one cell of 715.78 x 766.975 um (548,985 um2), within the 0.6 mm2 budget and the 0.55 mm2 target. The lead-off cell spans the input axis along the bottom edge, and INP and INN run from their pins straight through it. Above it A1 and A2 form a row as mirror images about the axis between INP and INN, so that fb1 and fb2, out1 and out2 and their routes to the network are matched pairs. A3 and the bias sit in the middle row on either side of the input channel, and the gain network spans the top. VSS (outside) and VDD (inside) run as two 8 um rings of metal4 round the edge, and a p-tap guard ring tied to VSS encloses A1, A2 and the channel. The first-stage outputs leave the Cc buses of A1 and A2 in metal4 and run as a mirrored pair up the channel to the network.

![fantrace macro layout](macro_layout.png)

| Pin | Edge | Metal | Place (um from the lower left) |
|---|---|---|---|
| VSS | all four | metal4 | outer ring, 1 to 9 um in |
| VDD | all four | metal4 | inner ring, 11 to 19 um in |
| INP | bottom | metal3 | x = 355.39, 1 um wide |
| INN | bottom | metal3 | x = 361.39, 1 um wide |
| REF | top | metal3 | x = 661.5, 1 um wide |
| OUT | top | metal3 | x = 673.5, 1 um wide |
| TRIM6 to TRIM0 | left | metal2 | y = 274.75 to 280.75 at a 1 um pitch, 0.4 um wide |
| EN | left | metal2 | y = 281.75, 0.4 um wide |
| LOEN | left | metal2 | y = 273.75, 0.4 um wide |
| LOFFP | left | metal2 | y = 272.75, 0.4 um wide |
| LOFFN | left | metal2 | y = 271.75, 0.4 um wide |

VSS shields run beside and between INP and INN inside the macro, from the VSS ring at the bottom edge up to A1 and A2. The LEF (build/fantrace.lef, CLASS BLOCK) is written by Magic in the same run as the GDS, with each pin on its metal and everything else as obstruction on metal1 to metal4. Metal5 is left free for the chip's grid, which lands on the rings from any side. Signals should not cross the input channel (x = 336 to 380 um, from the bottom edge to y = 274 um) or the op amps in metal5, and INP and INN should reach the bottom edge as a pair away from digital routing. The macro's Verilog view (ip/fantrace.v) is a port-only module with the same pins, VDD and VSS under USE_POWER_PINS. REF feeds R4 of the difference stage (100 kOhm a leg), so its source resistance unbalances the bridge: 10 Ohm costs 1e-4 of R4, which alone would hold the CMRR to about 104 dB (by hand).
