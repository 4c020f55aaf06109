# fantrace

fantrace is a DC-coupled three-op-amp instrumentation amplifier with a gain of 10 V/V, the biopotential input of a wearable ECG/EMG patch chip. It is a SKY130 hard macro on one 1.62 to 1.98 V rail, shared with a radio's digital core, from -20 to 85 C. Every block is transistors from the kit's primitives, written as SPICE for ngspice. The op amp cell with its trim DAC is drawn in Magic, and every bench simulates its extracted netlist. The first input op amp carries a 7-bit current trim DAC between its folding nodes, and its code is found at production test by a binary search on the transistors.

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

fantrace holds no logic. The trim code is static pins and the search runs at test, so there is no RTL, no logic bench and no digital flow.

A Verilog-A model (model/fantrace.va, for OpenVAF) covers the gain with its poles, the offset against trim code, the supply path with its zeros and poles, and the input noise. Its parameters are fitted to the transistor macro at each sign-off corner by the model bench, which runs both and compares their PSRR at 100 kHz. The datasheet (doc/datasheet.md) says how to use it in an ngspice run.

## Results

Every figure below is from one CI run of 2026-12-25 (`.ci/run` in a fresh clone of commit 8751cff with an empty HOME, 10 min on 8 cores), which calls `make check` and so `signoff run` on signoff/fantrace.toml and signoff/fantrace_opamp.toml. Both ended SIGNOFF PASS. In every bench the three op amps are the extracted netlist of the drawn op amp with its trim DAC (Magic, capacitance only), and the bias and the gain network are schematic (transistors and resistors with junction areas and estimated wire loads). signoff prints such mixed runs as "on the schematic". The model rows compare the fitted Verilog-A model with that same netlist. A `signoff run` of both configurations in the working tree just before commit 8751cff gave the same figures to the printed digit, and a second CI run of 2026-12-25, in a fresh clone of commit 20e5493 (comments and documents changed since 8751cff), took 11 min, ended SIGNOFF PASS on both configurations and read every figure again to the printed digit. The commit after 20e5493 changed this README alone.

| Row | Limit | Worst figure | Where | Netlist | Run |
|---|---|---|---|---|---|
| gain_typical | 9.9 to 10.1 V/V | 9.9893 | tt, eoffset +50 mV | extracted op amp | CI, 2026-12-25 |
| gain | 9.9 to 10.1 V/V | 9.9661 | ff_hot, eoffset +50 mV | extracted op amp | CI, 2026-12-25 |
| offset_trimmed | 150 uV | 21.8 uV | ff_hot | extracted op amp | CI, 2026-12-25 |
| offset_trimmed_mismatch | 150 uV | 76.8 uV | tt, sample 2 | extracted op amp | CI, 2026-12-25 |
| offset_untrimmed (printed) | none | 1704 uV | tt, sample 1 | extracted op amp | CI, 2026-12-25 |
| offset_held | 600 uV | 38.6 uV | ff_hot, 85 C, 1.98 V | extracted op amp | CI, 2026-12-25 |
| offset_held_mismatch | 600 uV | 151 uV | tt, 85 C, 1.98 V, sample 2 | extracted op amp | CI, 2026-12-25 |
| drift (stretch) | 2 uV/C | 1.60 uV/C | tt, sample 7 | extracted op amp | CI, 2026-12-25 |
| psrr_100k | 40 dB min | 51.9 dB | ss_cold | extracted op amp | CI, 2026-12-25 |
| cmrr_50hz | 70 dB min | 85.9 dB | ff_hot, sample 2 | extracted op amp | CI, 2026-12-25 |
| cmrr_50hz_stretch (stretch) | 85 dB min | 85.9 dB | ff_hot, sample 2 | extracted op amp | CI, 2026-12-25 |
| noise | 5 uVrms | 3.07 uVrms | ss_cold | extracted op amp | CI, 2026-12-25 |
| supply_current | 260 uA | 125.8 uA | tt | extracted op amp | CI, 2026-12-25 |
| phase_margin_input_cm | 55 deg min | 65.0 deg | ff_hot | extracted op amp | CI, 2026-12-25 |
| phase_margin_input_dm | 55 deg min | 90.6 deg | ff_hot | extracted op amp | CI, 2026-12-25 |
| gain_margin_input_cm | 10 dB min | 12.2 dB | ff_hot | extracted op amp | CI, 2026-12-25 |
| gain_margin_input_dm | 10 dB min | 27.3 dB | ff_hot | extracted op amp | CI, 2026-12-25 |
| phase_margin_output | 55 deg min | 66.1 deg | ff_hot | extracted op amp | CI, 2026-12-25 |
| gain_margin_output | 10 dB min | 14.7 dB | ff_hot | extracted op amp | CI, 2026-12-25 |
| bias_startup | 50 us | 19.9 us | ss_cold | extracted op amp | CI, 2026-12-25 |
| model_psrr | 3 dB | 0.28 dB | tt (0.24 dB at ss_cold, 0.21 dB at ff_hot) | model against extracted op amp | CI, 2026-12-25 |
| model_own_psrr (own) | 40 dB min | 51.7 dB | ss_cold | model | CI, 2026-12-25 |
| tail_headroom (own) | 50 mV min | 231.2 mV | ss_cold, eoffset +50 mV | extracted op amp | CI, 2026-12-25 |
| tail_headroom_cold_low (own) | 50 mV min | 303.6 mV | tt, -20 C, 1.62 V | extracted op amp | CI, 2026-12-25 |
| trim_span_low (own) | 6 mV min | 10.95 mV | tt | extracted op amp | CI, 2026-12-25 |
| trim_span_high (own) | 5.9 mV min | 10.78 mV | tt | extracted op amp | CI, 2026-12-25 |
| trim_lsb_spread (own) | 5% | 2.3% | ss_cold | extracted op amp | CI, 2026-12-25 |
| follower_phase_margin (own, op amp alone) | 55 deg min | 63.8 deg | ff_hot | extracted op amp | CI, 2026-12-25 |
| follower_gain_margin (own, op amp alone) | 10 dB min | 12.5 dB | ff_hot | extracted op amp | CI, 2026-12-25 |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Mismatch rows run eight fixed seeds at tt, and the CMRR rows run them at every corner. The model bench fits the model at each corner to the macro at that corner. Beside its PSRR, the model read 9.9915, 9.9918 and 9.9764 V/V of gain against the macro's 9.9914, 9.9917 and 9.9762 (tt, ss_cold, ff_hot), 2.520, 2.702 and 2.371 uVrms of noise from 0.5 to 150 Hz against 2.520, 2.701 and 2.371, and its offset at the fitted codes lay within 37 uV of the macro's.

The four planted faults are caught in the same run:

| Fault | Caught by | Figures with the fault (tt, ss_cold, ff_hot) |
|---|---|---|
| Bias start-up device deleted | bias_startup | 120 us (no start), 120 us, 56.0 us |
| Cc returned to the driver gate Y2, schematic and layout script together | psrr_100k | 30.2, 26.9, 33.3 dB |
| the same | model_own_psrr | 28.8, 24.2, 32.5 dB |
| DAC's fixed unit switched onto X2 in the layout | LVS of fantrace_opamp | x1 and x2 unmatched |

### Layout

The op amp with its trim DAC is drawn by layout/fantrace_opamp.tcl from the kit's device generators. The cell is 313.5 x 213.2 um, 66,844 um2 (signoff's area figure). In the same CI run, signoff/fantrace_opamp.toml passed whole (SIGNOFF PASS): no DRC error in KLayout's deck or Magic's full rules, an LVS match of 197 devices and 16 ports, the extraction, and the op amp's own loop rows above.

![fantrace_opamp](doc/layout.png)

### Open items

Open items stand in signoff/pending, which CI prints. None is left: the stretch CMRR row, the last, is met since the three tries recorded in doc/design_notes.md (Op amp). The crossings of the specification's ranges are recorded in doc/crossings.md, generated by `make crossings` on the extracted op amp, with every row met.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | electrode inputs, common mode 0.5 V from the bias electrode |
| REF | input | output reference, 0.9 V from a buffered source |
| OUT | output | REF + 10 (INP - INN), 20 pF load |
| TRIM6 to TRIM0 | input, static | A1's trim code, offset binary, 64 is mid-scale |

## Use

The project needs ngspice (45), the SKY130 kit (sky130A) under PDK_ROOT, Magic (8.3) with the kit's magicrc, OpenVAF for the model, Python 3 with numpy, scipy and pytest (the Makefile installs them into .venv), and `signoff`, the sign-off tool. The layout picture needs KLayout's Python module ($PYTHON_EXE). The last line that `signoff run` prints decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make trim     # production trim at tt, 27 C and 1.8 V, on transistors
make check    # unit tests, then signoff run on each configuration in signoff/
```

`make check` also compiles the model into build/ (`make model`). Outside CI, `make layout` also writes doc/layout.png, `make crossings` writes doc/crossings.md (about 5 minutes on 8 cores), `make plots` the datasheet's curves, and `make records` the long records on the model (doc/records/, with the card fitted at tt copied to model/fantrace_tt.spice), in about two minutes.

`make trim` shorts the inputs at the body, searches A1's code over the seven bits and then compares the codes on either side, printing each step, and ends with the code and the residual input offset.

## Files

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block: fantrace (top), fantrace_opamp, fantrace_trimdac (typed out by make_trimdac.py), fantrace_bias, fantrace_gain |
| layout/ | fantrace_opamp.tcl, the op amp with its trim DAC in Magic Tcl |
| benches/ | ngspice decks for the sign-off benches, and electrode.spice, the electrode model that they share |
| model/ | fantrace.va, the Verilog-A model, and fantrace_tt.spice, its card fitted at tt (generated by `make records`) |
| fantrace/ | trim search and command, sine fit, noise shares by block, the model bench and its fits, the long records on the model, the crossings runner |
| signoff/ | fantrace.toml (kind models, every locked row), fantrace_opamp.toml (kind analog, the drawn op amp), crossings/ (corners outside CI), the locked limits (an exact copy) and the pending list |
| tests/ | unit tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet with its plots (made by plots.py and layout_picture.py), design review, design notes, the crossing record and the long records on the model (both generated) |
