# fantrace datasheet

fantrace amplifies the difference between two biopotential electrodes by 10 V/V around an output reference. It is DC-coupled, takes a ±50 mV electrode offset, and has its input offset trimmed once at production test by a 7-bit code on static pins. All figures are from the CI sign-off run named in the README, on the schematic (transistors with estimated wire loads), at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C) and ff_hot (ff, 1.98 V, 85 C), with eight fixed mismatch samples at tt where a row asks for them. Nothing here is from an extracted layout or from the model yet.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Input common mode | 0.5 V, from the bias electrode |
| Output reference | 0.9 V, from a buffered source (10 Ohm in the benches) |
| Output load | 20 pF |
| Electrode offset | ±50 mV |

## Performance

| Parameter | Condition | Figure | Limit |
|---|---|---|---|
| Gain at 40 Hz | every corner, ±50 mV electrode offset | 9.964 to 9.992 V/V | 9.9 to 10.1 |
| Input offset before trim | tt, 8 samples, code 64 | 0.19 to 1.60 mV | printed |
| Input offset after trim | tt, 8 samples, 27 C, 1.8 V | 90 uV at most | 150 uV |
| Input offset after trim | each process corner, 27 C, 1.8 V | 21 uV at most | 150 uV |
| Offset with the code kept | -20 and 85 C, 1.62 and 1.98 V, 8 samples | 156 uV at most | 600 uV |
| Offset drift after trim | tt, 8 samples, -20 to 85 C | 0.97 uV/C at most | 2 uV/C (stretch) |
| PSRR at 100 kHz, input-referred | every corner | 51.1 dB at least | 40 dB |
| CMRR at 50 Hz | tt, worst of 8 samples | 79.1 dB | 70 dB (85 dB stretch) |
| Input noise, 0.5 to 150 Hz | every corner, codes 0, 64, 127 | 3.16 uVrms at most | 5 uVrms |
| Supply current | tt | 126 uA | 260 uA |
| Phase margin, input op amps | every corner, common and differential mode | 74.0 deg at least | 55 deg |
| Phase margin, output op amp | every corner, 20 pF | 81.8 deg at least | 55 deg |
| Gain margin | every corner, all loops | 16.7 dB at least | 10 dB |
| Bias start-up | 10 us supply ramp | 15.0 us at most | 50 us |

## Curves

The curves below come from the curves bench at tt on the schematic, plotted by doc/plots.py (`make plots`). The PSRR curve is the differential gain over the VDD-to-output gain at each frequency, the definition that the PSRR row uses at 100 kHz.

![Gain and supply rejection](gain_psrr.png)

![Input-referred noise density](noise.png)

## Offset trim

The trim DAC of A1 steers 128 unit currents between the two folding nodes. Code k sends k units to one side and 128 - k to the other, so code 64 is balanced, and raising the code raises V(OUT) - V(REF). The step is about 172 uV input-referred at tt, and the span is about -11.0 to +10.9 mV, which covers the worst untrimmed offset many times over. The unit current follows the input pair's transconductance over temperature, so the step moves by 2.3% at most between -20 and 85 C and a code found at 27 C holds.

The trim procedure at production test is:

1. Power the part at 1.8 V and 27 C, with INP and INN shorted to the common-mode level.
2. Set code 64 and read the input offset as (V(OUT) - V(REF)) / 10.
3. Search the code from the MSB down: set each bit in turn and keep it if the offset is still zero or below.
4. Read the codes on either side of the result and keep whichever gives the smallest offset.
5. Hold that code on TRIM6 to TRIM0 from then on.

`make trim` runs the same procedure on the transistor netlist at tt and prints each step, the code and the residual offset.
