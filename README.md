# fantrace

fantrace is a DC-coupled three-op-amp instrumentation amplifier with a gain of 10 V/V, the biopotential input of a wearable ECG/EMG patch chip. It is a SKY130 hard macro on one 1.62 to 1.98 V rail, shared with a radio's digital core, from -20 to 85 C. Every block is transistors from the kit's primitives, written as SPICE for ngspice. The op amp cell with its trim DAC and the bias are drawn in Magic, and every bench simulates their extracted netlists. A pin EN powers the macro down to leakage between recordings. The first input op amp carries a 7-bit current trim DAC between its folding nodes, and its code is found at production test by a binary search on the transistors.

```
 electrodes (bench)        fantrace
 INP o--[Rs]--+--o INP ---> A1(+)  A1 --+-- out1 --[R3b]--+-- pa --> A3(+)
              |             A1(-) <- fb1 [R1a]            [R4b]           A3 --+--o OUT
 body (vcm) --+             fb1 --[Rg]-- fb2              REF o        na -> A3(-)   |
              |             A2(-) <- fb2 [R1b]                  out2 --[R3a]-- na --[R4a]--+
 INN o--[Rs]--+--o INN ---> A2(+)  A2 --+-- out2
              bias: VBP VBN VCN VBT to A1, A2, A3      TRIM[6:0] -> A1's DAC; A2, A3 at mid-code
              EN -> bias (makes ENB), A1, A2, A3
```

V(OUT) = V(REF) + 10 (V(INP) - V(INN)). A1 and A2 form a gain-of-5 first stage (R1 = 2 Rg) and A3 a gain-of-2 difference stage (R4 = 2 R3). The three op amps are one cell: a folded-cascode first stage with an lvt p-channel pair, a common-source output, and cascode compensation with the Miller capacitor returned to the source of the n-channel cascode. A beta-multiplier bias with start-up feeds all three. With EN low the bias parks its four lines and opens its start-up, each op amp holds its driver off, and the gain network rests at REF.

fantrace holds no logic. The trim code and EN are static pins and the search runs at test, so there is no RTL, no logic bench and no digital flow.

A Verilog-A model (model/fantrace.va, for OpenVAF) covers the gain with its poles, the offset against trim code, the supply path with its zeros and poles, the input noise, and the power-down with its wake-up. Its parameters are fitted to the transistor macro at each sign-off corner by the model bench, which runs both and compares their PSRR at 100 kHz. The datasheet (doc/datasheet.md) says how to use it in an ngspice run.

## Results

Every figure below is from one CI run of 2026-12-25 (`.ci/run` in a fresh clone of commit 4b4112e with an empty HOME and a copy of ../shared beside it, 16 min on 8 cores), which calls `make check` and so `signoff run` on signoff/fantrace.toml, signoff/fantrace_bias.toml and signoff/fantrace_opamp.toml. All three ended SIGNOFF PASS. In every bench of the macro the three op amps and the bias are the extracted netlists of their drawn layouts (Magic, capacitance only), and the gain network is schematic (resistors with estimated wire loads), so signoff prints these runs as "on the schematic". The model rows compare the fitted Verilog-A model with that same netlist. Every figure of that run equals, to the printed digit, the working-tree `signoff run` of the same configurations made at commit 29e1c5a, before the layout scripts were given one shared placement helper (which draws the same geometry on every layer). The commit after 4b4112e fills in this run in the README and the review table alone. A second `.ci/run`, in a fresh clone of dac2129 (which changes only the runners outside CI and one datasheet line since), ended with exit 0 and SIGNOFF PASS on all three configurations, every figure equal to the first. The commit after dac2129 changes this README alone.

| Row | Limit | Worst figure | Where | Netlist | Run |
|---|---|---|---|---|---|
| gain_typical | 9.9 to 10.1 V/V | 9.9893 | tt, eoffset +50 mV | extracted op amp and bias | CI, 2026-12-25 |
| gain | 9.9 to 10.1 V/V | 9.9661 | ff_hot, eoffset +50 mV | extracted op amp and bias | CI, 2026-12-25 |
| offset_trimmed | 150 uV | 21.8 uV | ff_hot | extracted op amp and bias | CI, 2026-12-25 |
| offset_trimmed_mismatch | 150 uV | 85.5 uV | tt, sample 4 | extracted op amp and bias | CI, 2026-12-25 |
| offset_untrimmed (printed) | none | 1023 uV | tt, sample 1 | extracted op amp and bias | CI, 2026-12-25 |
| offset_held | 600 uV | 38.6 uV | ff_hot, 85 C, 1.98 V | extracted op amp and bias | CI, 2026-12-25 |
| offset_held_mismatch | 600 uV | 115 uV | tt, 85 C, 1.98 V, sample 8 | extracted op amp and bias | CI, 2026-12-25 |
| drift (stretch) | 2 uV/C | 1.26 uV/C | tt, sample 8 | extracted op amp and bias | CI, 2026-12-25 |
| psrr_100k | 40 dB min | 50.7 dB | ss_cold | extracted op amp and bias | CI, 2026-12-25 |
| cmrr_50hz | 70 dB min | 85.1 dB | ff_hot, sample 2 | extracted op amp and bias | CI, 2026-12-25 |
| cmrr_50hz_stretch (stretch) | 85 dB min | 85.1 dB | ff_hot, sample 2 | extracted op amp and bias | CI, 2026-12-25 |
| noise | 5 uVrms | 3.07 uVrms | ss_cold | extracted op amp and bias | CI, 2026-12-25 |
| supply_current | 260 uA | 125.8 uA | tt | extracted op amp and bias | CI, 2026-12-25 |
| phase_margin_input_cm | 55 deg min | 64.9 deg | ff_hot | extracted op amp and bias | CI, 2026-12-25 |
| phase_margin_input_dm | 55 deg min | 90.6 deg | ff_hot | extracted op amp and bias | CI, 2026-12-25 |
| gain_margin_input_cm | 10 dB min | 12.2 dB | ff_hot | extracted op amp and bias | CI, 2026-12-25 |
| gain_margin_input_dm | 10 dB min | 27.3 dB | ff_hot | extracted op amp and bias | CI, 2026-12-25 |
| phase_margin_output | 55 deg min | 66.1 deg | ff_hot | extracted op amp and bias | CI, 2026-12-25 |
| gain_margin_output | 10 dB min | 14.7 dB | ff_hot | extracted op amp and bias | CI, 2026-12-25 |
| bias_startup | 50 us | 20.3 us | ss_cold | extracted op amp and bias | CI, 2026-12-25 |
| model_psrr | 3 dB | 0.30 dB | tt (0.25 dB at ss_cold, 0.24 dB at ff_hot) | model against extracted op amp and bias | CI, 2026-12-25 |
| model_own_psrr (own) | 40 dB min | 50.5 dB | ss_cold | model | CI, 2026-12-25 |
| tail_headroom (own) | 50 mV min | 231.2 mV | ss_cold, eoffset +50 mV | extracted op amp and bias | CI, 2026-12-25 |
| tail_headroom_cold_low (own) | 50 mV min | 303.6 mV | tt, -20 C, 1.62 V | extracted op amp and bias | CI, 2026-12-25 |
| trim_span_low (own) | 6 mV min | 10.95 mV | tt | extracted op amp and bias | CI, 2026-12-25 |
| trim_span_high (own) | 5.9 mV min | 10.78 mV | tt | extracted op amp and bias | CI, 2026-12-25 |
| trim_lsb_spread (own) | 5% | 2.3% | ss_cold | extracted op amp and bias | CI, 2026-12-25 |
| power_down_current_typical (own) | 0.1 uA | 0.0011 uA | tt | extracted op amp and bias | CI, 2026-12-25 |
| power_down_current (own) | 1 uA | 0.127 uA | ff_hot | extracted op amp and bias | CI, 2026-12-25 |
| input_current_on (own) | 1 nA | 5.7e-5 nA | ff_hot | extracted op amp and bias | CI, 2026-12-25 |
| input_current_off (own) | 1 nA | 0.065 nA | ss_cold | extracted op amp and bias | CI, 2026-12-25 |
| wake_up (own) | 100 us | 16.8 us | ss_cold | extracted op amp and bias | CI, 2026-12-25 |
| model_wake (own) | 20% | 0.39% | ff_hot | model against extracted op amp and bias | CI, 2026-12-25 |
| follower_phase_margin (own, op amp alone) | 55 deg min | 63.8 deg | ff_hot | extracted op amp, schematic bias | CI, 2026-12-25 |
| follower_gain_margin (own, op amp alone) | 10 dB min | 12.5 dB | ff_hot | extracted op amp, schematic bias | CI, 2026-12-25 |
| bias_alone_startup (own, bias alone) | 50 us | 17.2 us | ss_cold | extracted bias, schematic op amps as its load | CI, 2026-12-25 |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Mismatch rows run eight fixed seeds at tt, and the CMRR rows run them at every corner. The stretch CMRR row is met on this draw with 0.1 dB to spare. A second draw of 40 samples at ff_hot read 85.4 dB at worst with a total-share sigma of 27.1 ppm, so about 4% of parts would fall below 85 dB there (datasheet, Common-mode rejection). The model bench fits the model at each corner to the macro at that corner. Beside its PSRR, the model read 9.9915, 9.9918 and 9.9764 V/V of gain against the macro's 9.9914, 9.9917 and 9.9762 (tt, ss_cold, ff_hot), 2.520, 2.702 and 2.371 uVrms of noise from 0.5 to 150 Hz against 2.520, 2.701 and 2.371, a wake-up of 14.08, 16.87 and 10.27 us against 14.04, 16.84 and 10.23 us, and its offset at the fitted codes lay within 37 uV of the macro's.

The planted faults are caught in the same run:

| Fault | Caught by | Figures with the fault (tt, ss_cold, ff_hot) |
|---|---|---|
| Bias start-up device deleted, schematic and bias script together | bias_startup | 120 us (no start), 120 us, 27.2 us |
| Start-up kick's series switch deleted, schematic and bias script together | power_down_current_typical | 1.40 uA (tt alone) |
| Cc returned to the driver gate Y2, schematic and op amp script together | psrr_100k | 30.2, 26.9, 33.3 dB |
| the same | model_own_psrr | 28.8, 24.2, 32.5 dB |
| DAC's fixed unit switched onto X2 in the op amp script | LVS of fantrace_opamp | x1 and x2 unmatched |
| VCN feed's drain on the VBN bus in the bias script | LVS of fantrace_bias | 9 pfet_01v8 against 10, VCN lacks a drain |

### Layout

The op amp with its trim DAC is drawn by layout/fantrace_opamp.tcl and the bias by layout/fantrace_bias.tcl, both from the kit's device generators, with the drawing primitives that they share in layout/primitives.tcl.

| Cell | Size | Area (signoff) | LVS | Its own configuration |
|---|---|---|---|---|
| fantrace_opamp | 313.5 x 213.2 um | 66,844 um2 | 199 devices, 18 ports | signoff/fantrace_opamp.toml, the follower rows |
| fantrace_bias | 105.7 x 122.6 um | 12,957 um2 | 133 devices, 8 ports | signoff/fantrace_bias.toml, the start-up of the bias alone |

In the same CI run both configurations passed whole (SIGNOFF PASS): no DRC error in KLayout's deck or Magic's full rules, an LVS match, the extraction, their own rows above, and their layout slips caught.

![fantrace_opamp](doc/layout.png)

![fantrace_bias](doc/bias_layout.png)

### Open items

Open items stand in signoff/pending, which CI prints. Every row of the specification and every project row is met. Two parts of the plan are not built yet and stand there: the gain network's layout (gain_layout) and the top cell with its LEF (macro_layout), so the macro has no GDS or LEF of its own and its area is not measured. The crossings of the specification's ranges are recorded in doc/crossings.md (`make crossings`) and the mode changes of EN in doc/records/modes.md (`make modes`), both generated on the extracted op amp and bias, with every row met. At worst the crossings read 51.7 dB of PSRR at 100 kHz, 65.3 deg and 12.1 dB of loop margin and 0.127 uA with EN low, and the mode changes a wake-up of 18.8 us. The power-down current at the fast crossings is above the 0.1 uA that holds at tt alone, as at ff_hot.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | electrode inputs, common mode 0.5 V from the bias electrode |
| REF | input | output reference, 0.9 V from a buffered source |
| OUT | output | REF + 10 (INP - INN), 20 pF load |
| TRIM6 to TRIM0 | input, static | A1's trim code, offset binary, 64 is mid-scale |
| EN | input | high runs the amplifier, low powers it down |

## Use

The project needs ngspice (45), the SKY130 kit (sky130A) under PDK_ROOT, Magic (8.3) with the kit's magicrc, OpenVAF for the model, Python 3 with numpy, scipy and pytest (the Makefile installs them into .venv), and `signoff`, the sign-off tool. The layout pictures need KLayout's Python module ($PYTHON_EXE). The last line that `signoff run` prints decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make trim     # production trim at tt, 27 C and 1.8 V, on transistors
make check    # unit tests, then signoff run on each configuration in signoff/
```

`make check` also compiles the model and draws both layouts into build/. Outside CI, `make layout` also writes doc/layout.png and doc/bias_layout.png, `make crossings` writes doc/crossings.md, `make modes` writes doc/records/modes.md, `make plots` the datasheet's curves and wake-up plot, and `make records` the long records on the model (doc/records/, with the card fitted at tt copied to model/fantrace_tt.spice).

`make trim` shorts the inputs at the body, searches A1's code over the seven bits and then compares the codes on either side, printing each step, and ends with the code and the residual input offset.

## Files

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block: fantrace (top), fantrace_opamp, fantrace_trimdac (typed out by make_trimdac.py), fantrace_bias, fantrace_gain |
| layout/ | fantrace_opamp.tcl (the op amp with its trim DAC) and fantrace_bias.tcl in Magic Tcl, and primitives.tcl, the drawing primitives that they share |
| benches/ | ngspice decks for the sign-off benches, and electrode.spice, the electrode model that they share |
| model/ | fantrace.va, the Verilog-A model, and fantrace_tt.spice, its card fitted at tt (generated by `make records`) |
| fantrace/ | trim search and command, sine fit, noise shares by block, the model bench and its fits, the long records on the model, the crossings and mode-change runners |
| signoff/ | fantrace.toml (kind models, every locked row), fantrace_opamp.toml and fantrace_bias.toml (kind analog, the drawn blocks), crossings/ and modes/ (runs outside CI), the locked limits (an exact copy) and the pending list |
| tests/ | unit tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet with its plots (made by plots.py and layout_picture.py), design review, design notes, the crossing record and the records on the model and of the mode changes (generated) |
