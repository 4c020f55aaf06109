# fantrace

fantrace is a DC-coupled three-op-amp instrumentation amplifier with a gain of 10 V/V, the biopotential input of a wearable ECG/EMG patch chip. It is a SKY130 hard macro on one 1.62 to 1.98 V rail, shared with a radio's digital core, from -20 to 85 C. Every block is transistors from the kit's primitives, written as SPICE for ngspice. The first input op amp carries a 7-bit current trim DAC between its folding nodes, and its code is found at production test by a binary search on the transistors.

```
 electrodes (bench)        fantrace
 INP o--[Rs]--+--o INP ---> A1(+)  A1 --+-- out1 --[R3b]--+-- pa --> A3(+)
              |             A1(-) <- fb1 [R1a]            [R4b]           A3 --+--o OUT
 body (vcm) --+             fb1 --[Rg]-- fb2              REF o        na -> A3(-)   |
              |             A2(-) <- fb2 [R1b]                  out2 --[R3a]-- na --[R4a]--+
 INN o--[Rs]--+--o INN ---> A2(+)  A2 --+-- out2
              bias: VBP VBN VCN VBT to A1, A2, A3      TRIM[6:0] -> A1's DAC; A2, A3 at mid-code
```

V(OUT) = V(REF) + 10 (V(INP) - V(INN)). A1 and A2 form a gain-of-5 first stage (R1 = 2 Rg) and A3 a gain-of-2 difference stage (R4 = 2 R3). The three op amps are one cell: a folded-cascode first stage with an lvt p-channel pair, a common-source output, and cascode compensation with the Miller capacitor returned to the source of the n-channel cascode. A beta-multiplier bias with start-up feeds all three.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | electrode inputs, common mode 0.5 V from the bias electrode |
| REF | input | output reference, 0.9 V from a buffered source |
| OUT | output | REF + 10 (INP - INN), 20 pF load |
| TRIM6 to TRIM0 | input, static | A1's trim code, offset binary, 64 is mid-scale |

## Results

Every figure below is from the CI run of 2026-12-25 (`.ci/run`, which calls `make check` and so `signoff run signoff/fantrace.toml`) on the schematic: transistors with junction areas and estimated wire loads. Nothing is drawn or extracted yet, so the rows that the specification judges on the extracted op amp (PSRR and the margins) are met on the schematic only. The model is not built.

| Row | Limit | Worst figure | Where | Netlist | Run |
|---|---|---|---|---|---|
| gain_typical | 9.9 to 10.1 V/V | 9.9897 | tt, eoffset +50 mV | schematic | CI, 2026-12-25 |
| gain | 9.9 to 10.1 V/V | 9.9640 | ff_hot, eoffset +50 mV | schematic | CI, 2026-12-25 |
| offset_trimmed | 150 uV | 21.1 uV | ff_hot | schematic | CI, 2026-12-25 |
| offset_trimmed_mismatch | 150 uV | 89.7 uV | tt, sample 4 | schematic | CI, 2026-12-25 |
| offset_untrimmed (printed) | none | 1598 uV | tt, sample 1 | schematic | CI, 2026-12-25 |
| offset_held | 600 uV | 38.3 uV | ff_hot, 85 C, 1.98 V | schematic | CI, 2026-12-25 |
| offset_held_mismatch | 600 uV | 156 uV | tt, -20 C, 1.62 V, sample 4 | schematic | CI, 2026-12-25 |
| drift (stretch) | 2 uV/C | 0.97 uV/C | tt, sample 4 | schematic | CI, 2026-12-25 |
| psrr_100k | 40 dB min | 51.1 dB | ss_cold | schematic | CI, 2026-12-25 |
| cmrr_50hz | 70 dB min | 79.1 dB | tt, sample 2 | schematic | CI, 2026-12-25 |
| cmrr_50hz_stretch (stretch) | 85 dB min | 79.1 dB, missed | tt, sample 2 | schematic | CI, 2026-12-25 |
| noise | 5 uVrms | 3.16 uVrms | ss_cold, code 0 | schematic | CI, 2026-12-25 |
| supply_current | 260 uA | 126.1 uA | tt | schematic | CI, 2026-12-25 |
| phase_margin_input_cm | 55 deg min | 74.0 deg | ff_hot | schematic | CI, 2026-12-25 |
| phase_margin_input_dm | 55 deg min | 92.8 deg | ff_hot | schematic | CI, 2026-12-25 |
| gain_margin_input_cm | 10 dB min | 16.7 dB | ff_hot | schematic | CI, 2026-12-25 |
| gain_margin_input_dm | 10 dB min | 26.4 dB | ff_hot | schematic | CI, 2026-12-25 |
| phase_margin_output | 55 deg min | 81.8 deg | ff_hot | schematic | CI, 2026-12-25 |
| gain_margin_output | 10 dB min | 18.8 dB | ff_hot | schematic | CI, 2026-12-25 |
| bias_startup | 50 us | 15.0 us | ss_cold | schematic | CI, 2026-12-25 |
| model_psrr | 3 dB | not built | | model | none |
| tail_headroom (own) | 50 mV min | 230.6 mV | ss_cold, eoffset +50 mV | schematic | CI, 2026-12-25 |
| tail_headroom_cold_low (own) | 50 mV min | 302.6 mV | tt, -20 C, 1.62 V | schematic | CI, 2026-12-25 |
| trim_span_low (own) | 6 mV min | 11.03 mV | tt | schematic | CI, 2026-12-25 |
| trim_span_high (own) | 5.9 mV min | 10.87 mV | tt | schematic | CI, 2026-12-25 |
| trim_lsb_spread (own) | 5% | 2.3% | ss_cold | schematic | CI, 2026-12-25 |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Mismatch rows run eight fixed seeds at tt. The planted fault (the bias start-up device removed) makes bias_startup fail, as it must.

Open items stand in signoff/pending, which CI prints: the Verilog-A model and its row, the second circuit fault, the drawn op amp and its fault, the missed stretch CMRR, the CMRR of the input op amps under mismatch at ff_hot (68.4 dB worst of 8, outside any row, run by hand through the sign-off tool), and a full record of the runs at the crossings of the specification's ranges.

## Use

The project needs ngspice (45), the SKY130 kit (sky130A) under PDK_ROOT, Python 3 with numpy, scipy and pytest (the Makefile installs them into .venv), and `signoff`, the sign-off tool. The last line that `signoff run` prints decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make trim     # production trim at tt, 27 C and 1.8 V, on transistors
make check    # unit tests, then signoff run on each configuration in signoff/
```

`make trim` shorts the inputs at the body, searches A1's code over the seven bits and then compares the codes on either side, printing each step, and ends with the code and the residual input offset.

## Files

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block: fantrace (top), fantrace_opamp, fantrace_trimdac (typed out by make_trimdac.py), fantrace_bias, fantrace_gain |
| benches/ | ngspice decks for the sign-off benches |
| fantrace/ | trim search and command, sine fit, noise shares by block |
| signoff/ | the configuration, the locked limits (an exact copy) and the pending list |
| tests/ | unit tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet with its plots (made by plots.py), design review and design notes |
