# fantrace

fantrace is a DC-coupled three-op-amp instrumentation amplifier with a gain of 10 V/V, the biopotential input of a wearable ECG/EMG patch chip. It is a SKY130 hard macro on one 1.62 to 1.98 V rail, shared with a radio's digital core, from -20 to 85 C. Every block is transistors and resistors from the kit's primitives, written as SPICE for ngspice and drawn in Magic (the op amp cell with its trim DAC, the bias, the gain network and the lead-off detector), and every bench simulates their extracted netlists. The top cell places them into one macro of 715.8 x 767.0 um (0.549 mm2), delivered as GDS, LEF and a port-only Verilog view. A pin EN powers the macro down to leakage between recordings, and a pin LOEN turns on DC lead-off detection, which raises LOFFP or LOFFN while INP's or INN's electrode is off the skin. The first input op amp carries a 7-bit current trim DAC between its folding nodes, and its code is found at production test by a binary search on the transistors.

```
 electrodes (bench)        fantrace
 INP o--[Rs]--+--o INP ---> A1(+)  A1 --+-- out1 --[R3b]--+-- pa --> A3(+)
              |             A1(-) <- fb1 [R1a]            [R4b]           A3 --+--o OUT
 body (vcm) --+             fb1 --[Rg]-- fb2              REF o        na -> A3(-)   |
              |             A2(-) <- fb2 [R1b]                  out2 --[R3a]-- na --[R4a]--+
 INN o--[Rs]--+--o INN ---> A2(+)  A2 --+-- out2
              bias: VBP VBN VCN VBT to A1, A2, A3      TRIM[6:0] -> A1's DAC; A2, A3 at mid-code
              EN -> bias (makes ENB), A1, A2, A3, lead-off
              lead-off: LOEN -> 5 nA sources on INP and INN, a comparator on each -> LOFFP, LOFFN
```

V(OUT) = V(REF) + 10 (V(INP) - V(INN)). A1 and A2 form a gain-of-5 first stage (R1 = 2 Rg) and A3 a gain-of-2 difference stage (R4 = 2 R3). The three op amps are one cell: a folded-cascode first stage with an lvt p-channel pair, a common-source output, and cascode compensation with the Miller capacitor returned to the source of the n-channel cascode. A beta-multiplier bias with start-up feeds all three. With EN low the bias parks its four lines and opens its start-up, each op amp holds its driver off, and the gain network rests at REF. With LOEN and EN high, two matched sources of 5 nA, scaled from the bias current, pull INP and INN toward VDD. While an electrode is on, its source's current flows through it into the body and moves the input by about 3 mV. Once it is off, the source charges the pin past a threshold of 0.77 VDD from a resistor divider, and an n-input comparator with about 60 mV of hysteresis raises that input's flag.

fantrace holds no clocked logic. The trim code, EN and LOEN are static pins, the search runs at test and the flags are comparator outputs, so there is no RTL, no logic bench and no digital flow.

A Verilog-A model (model/fantrace.va, for OpenVAF) covers the gain with its poles, the offset against trim code, the supply path with its zeros and poles, the input noise, the power-down with its wake-up, and the lead-off sources and flags. Its parameters are fitted to the transistor macro at each sign-off corner by the model bench, which runs both and compares their PSRR at 100 kHz. The datasheet (doc/datasheet.md) says how to use it in an ngspice run.

## Results

Every figure below is from one CI run of 2026-12-26: `.ci/run` in a fresh clone of commit d1ac653 with an empty HOME and a copy of ../shared beside it, which calls `make check` and so `signoff run` on every configuration in signoff/ (fantrace, fantrace_bias, fantrace_gain, fantrace_leadoff, fantrace_macro and fantrace_opamp). All six ended SIGNOFF PASS, and the run exited 0 after 47 min on 8 cores with 218 core-minutes of user time, above the CI budget (Open items). Every figure in its sign-off reports, the planted faults' included, equals the CI run of 1b46890 before it, the only change between them being the trim command's use of one ngspice process for its search. The commits after d1ac653 change documents, signoff/pending and the deck of one unit test. In every bench of signoff/fantrace.toml the three op amps, the bias, the gain network and the lead-off block are the extracted netlists of their drawn layouts (Magic, capacitance only), joined by the top schematic, so "extracted" below means every block extracted. The whole macro's own row (macro_psrr_100k) runs on the extracted top cell, its routing included. The model rows compare the fitted Verilog-A model with the same netlist as the transistor rows.

| Row | Limit | Worst figure | Where | Netlist | Run |
|---|---|---|---|---|---|
| gain_typical | 9.9 to 10.1 V/V | 9.9893 | tt, eoffset +50 mV | extracted | CI, 2026-12-26 |
| gain | 9.9 to 10.1 V/V | 9.9661 | ff_hot, eoffset +50 mV | extracted | CI, 2026-12-26 |
| offset_trimmed | 150 uV | 21.8 uV | ff_hot | extracted | CI, 2026-12-26 |
| offset_trimmed_mismatch | 150 uV | 74.1 uV | tt, sample 7 | extracted | CI, 2026-12-26 |
| offset_untrimmed (printed) | none | 1031 uV | tt, sample 1 | extracted | CI, 2026-12-26 |
| offset_held | 600 uV | 38.6 uV | ff_hot, 85 C, 1.98 V | extracted | CI, 2026-12-26 |
| offset_held_mismatch | 600 uV | 116 uV | tt, 85 C, 1.98 V, sample 8 | extracted | CI, 2026-12-26 |
| drift (stretch) | 2 uV/C | 1.24 uV/C | tt, sample 8 | extracted | CI, 2026-12-26 |
| psrr_100k | 40 dB min | 52.1 dB | ss_cold | extracted | CI, 2026-12-26 |
| cmrr_50hz | 70 dB min | 86.0 dB | ff_hot, sample 5, no electrode offset | extracted | CI, 2026-12-26 |
| cmrr_50hz_stretch (stretch) | 85 dB min | 86.0 dB | ff_hot, sample 5, no electrode offset | extracted | CI, 2026-12-26 |
| noise | 5 uVrms | 3.07 uVrms | ss_cold | extracted | CI, 2026-12-26 |
| supply_current | 260 uA | 125.8 uA | tt | extracted | CI, 2026-12-26 |
| phase_margin_input_cm | 55 deg min | 64.8 deg | ff_hot | extracted | CI, 2026-12-26 |
| phase_margin_input_dm | 55 deg min | 90.6 deg | ff_hot | extracted | CI, 2026-12-26 |
| gain_margin_input_cm | 10 dB min | 12.2 dB | ff_hot | extracted | CI, 2026-12-26 |
| gain_margin_input_dm | 10 dB min | 27.3 dB | ff_hot | extracted | CI, 2026-12-26 |
| phase_margin_output | 55 deg min | 64.6 deg | ff_hot | extracted | CI, 2026-12-26 |
| gain_margin_output | 10 dB min | 14.7 dB | ff_hot | extracted | CI, 2026-12-26 |
| bias_startup | 50 us | 20.3 us | ss_cold | extracted | CI, 2026-12-26 |
| model_psrr | 3 dB | 0.415 dB | tt (0.402 dB at ss_cold, 0.306 dB at ff_hot) | model against the extracted blocks | CI, 2026-12-26 |
| model_own_psrr (own) | 40 dB min | 51.7 dB | ss_cold | model | CI, 2026-12-26 |
| tail_headroom (own) | 50 mV min | 231.6 mV | ss_cold, eoffset +50 mV | extracted | CI, 2026-12-26 |
| tail_headroom_cold_low (own) | 50 mV min | 304.0 mV | tt, -20 C, 1.62 V | extracted | CI, 2026-12-26 |
| trim_span_low (own) | 6 mV min | 10.95 mV | tt | extracted | CI, 2026-12-26 |
| trim_span_high (own) | 5.9 mV min | 10.78 mV | tt | extracted | CI, 2026-12-26 |
| trim_lsb_spread (own) | 5% | 2.3% | ss_cold | extracted | CI, 2026-12-26 |
| power_down_current_typical (own) | 0.1 uA | 0.0011 uA | tt, LOEN high | extracted | CI, 2026-12-26 |
| power_down_current (own) | 1 uA | 0.127 uA | ff_hot, LOEN high | extracted | CI, 2026-12-26 |
| input_current_on (own) | 1 nA | 0.0050 nA | ff_hot, LOEN low | extracted | CI, 2026-12-26 |
| input_current_off (own) | 1 nA | 0.063 nA | ss_cold, LOEN low | extracted | CI, 2026-12-26 |
| wake_up (own) | 100 us | 16.6 us | ss_cold | extracted | CI, 2026-12-26 |
| model_wake (own) | 20% | 0.39% | ff_hot | model against the extracted blocks | CI, 2026-12-26 |
| lead_off_current (own) | 3 to 8 nA | 3.72 nA (6.76 nA at ff_hot) | ss_cold | extracted | CI, 2026-12-26 |
| lead_off_detect (own) | 10 ms | 2.06 ms | ss_cold | extracted | CI, 2026-12-26 |
| lead_off_release (own) | 20 ms | 4.79 ms | ss_cold | extracted | CI, 2026-12-26 |
| lead_off_quiet (own) | 0.2 V | 0.14 uV | ss_cold | extracted | CI, 2026-12-26 |
| lead_off_offset (own) | 1 mV | 0.348 mV | ff_hot | extracted | CI, 2026-12-26 |
| noise_lead_off (own) | 5 uVrms | 3.08 uVrms | ss_cold, LOEN high | extracted | CI, 2026-12-26 |
| supply_current_lead_off (own) | 260 uA | 126.6 uA | tt, LOEN high | extracted | CI, 2026-12-26 |
| model_lead_off_current (own) | 10% | 0% | every corner | model against the extracted blocks | CI, 2026-12-26 |
| follower_phase_margin (own, op amp alone) | 55 deg min | 63.8 deg | ff_hot | extracted op amp, schematic bias | CI, 2026-12-26 |
| follower_gain_margin (own, op amp alone) | 10 dB min | 12.5 dB | ff_hot | extracted op amp, schematic bias | CI, 2026-12-26 |
| bias_alone_startup (own, bias alone) | 50 us | 17.2 us | ss_cold | extracted bias, schematic op amps as its load | CI, 2026-12-26 |
| network_first_stage_gain (own, network alone) | 4.975 to 5.025 V/V | 5.000 | every corner | extracted gain network | CI, 2026-12-26 |
| network_ratio_error (own, network alone) | -100 to 100 ppm | 0 ppm | every corner | extracted gain network | CI, 2026-12-26 |
| leadoff_alone_source_current (own, lead-off block alone) | 3 to 8 nA | 3.72 nA (6.85 nA at ff_hot) | ss_cold | extracted lead-off block, schematic bias | CI, 2026-12-26 |
| macro_psrr_100k (own, whole macro) | 40 dB min | 51.3 dB | ss_cold | whole macro extracted | CI, 2026-12-26 |
| macro_area (own) | 600,000 um2 | 548,985 um2 | outline | drawn macro | CI, 2026-12-26 |
| macro_area_target (own, stretch) | 550,000 um2 | 548,985 um2 | outline | drawn macro | CI, 2026-12-26 |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Mismatch rows run eight fixed seeds at tt, and the CMRR rows run them at every corner. The stretch CMRR row is met on this draw with 1.0 dB to spare with no electrode offset, and it is missed with a 50 mV electrode offset (with +50 mV on INP, one sample of eight at tt and ss_cold and every sample at ff_hot, in working-tree runs given in the datasheet's Common-mode rejection). A second draw of 40 samples at ff_hot (`--samples 40 --seed 2`, every block extracted, the lead-off block included, on the netlists of the CI run) read 86.5 dB at worst with a total-share sigma of 20.9 ppm, as it did before the lead-off block was added, so about 1.4% of parts would fall below 85 dB there with no electrode offset. The network's ratio row reads zero because its units are identical and the extraction holds no wire resistance. It judges the unit counts, and the mismatch of its units belongs to the CMRR rows. The model bench fits the model at each corner to the macro at that corner. Beside its PSRR, the model read 9.9915, 9.9918 and 9.9764 V/V of gain against the macro's 9.9914, 9.9917 and 9.9762 (tt, ss_cold, ff_hot), 2.520, 2.702 and 2.371 uVrms of noise from 0.5 to 150 Hz against 2.520, 2.701 and 2.371, a wake-up of 13.94, 16.78 and 10.22 us against 13.89, 16.75 and 10.18 us, and its offset at the fitted codes lay within 37 uV of the macro's. Its lead-off current equals the transistors' to the printed digit, because it is fitted from the same operating point, so that row catches a broken equation or LOEN gate in the model and not a poor fit.

The planted faults are caught in the same run:

| Fault | Caught by | Figures with the fault |
|---|---|---|
| Bias start-up device deleted, schematic and bias script together | bias_startup | 120 us (no start) at tt, 61.7 us at best |
| Start-up kick's series switch deleted, schematic and bias script together | power_down_current_typical | 1.40 uA (tt alone, LOEN high) |
| Cc returned to the driver gate Y2, schematic and op amp script together | psrr_100k | 26.9 dB at worst (ss_cold), 33.3 dB at best |
| the same | model_own_psrr | 24.0 dB at worst (ss_cold), 32.5 dB at best |
| DAC's fixed unit switched onto X2 in the op amp script | LVS of fantrace_opamp | x1 and x2 unmatched |
| VCN feed's drain on the VBN bus in the bias script | LVS of fantrace_bias | 9 pfet_01v8 against 10, VCN lacks a drain |
| One unit of R4a's P string shorted by a strap in the gain network script | network_ratio_error | -32,258 ppm at every corner |
| the same | LVS of fantrace_gain | the two R4a strings no longer merge (8 resistors against 7) |
| INP's and INN's labels exchanged in the top script | LVS of fantrace | A1's and A2's X2 nets wired differently |
| INP comparator's inputs exchanged, schematic and lead-off script together | lead_off_quiet | LOFFP at VDD at every corner (1.62 to 1.98 V) |
| One lead-off source left out of the lead-off script | LVS of fantrace_leadoff | 25 pfet_01v8 against 26, INN lacks a source drain |

### Layout

Every block is drawn from the kit's device generators by its own script in layout/, with the drawing primitives that they share in layout/primitives.tcl, and the top script places the blocks from their GDS.

| Cell | Size | Area (signoff) | LVS | Its own configuration |
|---|---|---|---|---|
| fantrace_opamp | 313.5 x 213.2 um | 66,844 um2 | 199 devices, 18 ports | signoff/fantrace_opamp.toml, the follower rows |
| fantrace_bias | 105.7 x 122.6 um | 12,957 um2 | 133 devices, 8 ports | signoff/fantrace_bias.toml, the start-up of the bias alone |
| fantrace_gain | 654.2 x 245.5 um | 160,611 um2 | 106 devices, 9 ports | signoff/fantrace_gain.toml, the first-stage gain and the legs' ratio |
| fantrace_leadoff | 447.2 x 37.8 um | 16,867 um2 | 85 devices, 9 ports | signoff/fantrace_leadoff.toml, each source's current into 0.5 V |
| fantrace (the macro) | 715.78 x 766.975 um | 548,985 um2 | 921 devices, 17 ports | signoff/fantrace_macro.toml, LEF, area and PSRR on the whole macro |

In the same CI run every configuration passed whole (SIGNOFF PASS): no DRC error in KLayout's deck or Magic's full rules, an LVS match, the extraction, the macro's LEF, their own rows above, and their layout slips caught.

![fantrace_opamp](doc/layout.png)

![fantrace_bias](doc/bias_layout.png)

![fantrace_gain](doc/gain_layout.png)

![fantrace_leadoff](doc/leadoff_layout.png)

### Open items

signoff/pending, which CI prints, holds two rows, a record outside CI and CI's own CPU time: every row of the specification and every project row that CI judges is met, and every part of the plan is built. The crossings of the specification's ranges are recorded in doc/crossings.md (`make crossings`) and the mode changes of EN and LOEN in doc/records/modes.md (`make modes`), both generated on the extracted blocks. At worst the crossings read 53.2 dB of PSRR at 100 kHz, 65.2 deg and 12.1 dB of loop margin, a gain of 9.960 V/V, 0.127 uA with EN low, and lead-off currents of 4.04 to 6.37 nA with detection within 2.55 ms and release within 6.95 ms. At ss_rc_low the release read 10 us, where the other crossings read 2 to 7 ms: OUT came back within 1.5 mV almost at once after the lead closed, and we have not traced why. The power-down current at the fast crossings is above the 0.1 uA that holds at tt alone, as at ff_hot. The mode changes read a wake-up of 19.2 us at worst, and every lead-off case is met but one: with LOEN tied high through the supply ramp, the flags follow VDD for a few microseconds before the bias starts, with peaks of 1.1 to 1.5 V. The record gives the cause, the flags are low from the end of the ramp, and EN rising with LOEN high gives no pulse. A full mend needs a power-on detector in the lead-off block, and the row stays in signoff/pending until then.

CI takes more CPU time than it may. The CI run named above took 218 core-minutes of user time (47 min on 8 cores), and the run of 1b46890 on the same machine 224.6 (48 min), against a budget of 180 core-minutes, which lets a 2-core machine finish within CI's 120 minutes. The same work took 123 core-minutes and 29 min in the CI run of f1cb61e on an earlier machine, and one batch ngspice run of the trim deck here took 3.9 to 5.6 s of user time from one run to the next. The trim search now keeps one ngspice process for all its codes (Design notes, Benches and measurement), which took its runs from 3824 to 2674 s in all. What remains is in the transient benches (idle_off, signal, leadoff, headroom, wake and startup, about 120 core-minutes) and the model bench, run once for its rows and once for the model's planted fault (about 40). Shortening those decks moves their figures, so it is left for a change of its own, and the row stays in signoff/pending until CI's CPU time is under the budget.

## Hard macro

fantrace is handed over as a hard macro of 715.78 x 766.975 um (548,985 um2). The lead-off cell spans the input axis along the bottom edge, so that INP and INN run from their pins straight through it. Above it A1 and A2 form a row, mirror images of each other about the axis between INP and INN, with the input channel between them. A3 and the bias sit in the middle row on either side of the same channel, and the gain network spans the top, its first-stage row on the axis. VSS and VDD run as two rings of metal4 round the edge, and a p-tap guard ring tied to VSS encloses A1, A2 and the channel, closing just above the lead-off cell.

![fantrace macro](doc/macro_layout.png)

| Pin | Direction | Edge | Metal | Place (um from the lower left) | Function |
|---|---|---|---|---|---|
| VSS | supply | all four | metal4 | outer ring, 1 to 9 um in | ground |
| VDD | supply | all four | metal4 | inner ring, 11 to 19 um in | 1.62 to 1.98 V |
| INP | input | bottom | metal3 | x = 355.39, 1 um wide | electrode input, common mode 0.5 V from the bias electrode |
| INN | input | bottom | metal3 | x = 361.39, 1 um wide | electrode input |
| REF | input | top | metal3 | x = 661.5, 1 um wide | output reference, 0.9 V from a buffered source |
| OUT | output | top | metal3 | x = 673.5, 1 um wide | REF + 10 (INP - INN), 20 pF load |
| TRIM6 to TRIM0 | input, static | left | metal2 | y = 274.75 to 280.75, 1 um pitch, 0.4 um wide | A1's trim code, offset binary, 64 is mid-scale |
| EN | input | left | metal2 | y = 281.75, 0.4 um wide | high runs the amplifier, low powers it down |
| LOEN | input, static | left | metal2 | y = 273.75, 0.4 um wide | high (with EN high) turns on lead-off detection |
| LOFFP | output | left | metal2 | y = 272.75, 0.4 um wide | high while INP's electrode is off, CMOS level on VDD |
| LOFFN | output | left | metal2 | y = 271.75, 0.4 um wide | high while INN's electrode is off, CMOS level on VDD |

Inside the macro, VSS shields run beside and between INP and INN up the channel to A1 and A2, tied to the VSS ring at the bottom edge.

| View | File | Made by |
|---|---|---|
| Layout | build/fantrace.gds, with its child cells | `make layout` (Magic, layout/fantrace.tcl placing the GDS of the op amp, the bias, the gain network and the lead-off cell) |
| Abstract | build/fantrace.lef (CLASS BLOCK, pins on their metal, the rest as OBS) | the same Magic run as the GDS |
| Schematic | ip/fantrace.spice and one subcircuit a block in ip/ | hand-written, except fantrace_trimdac.spice, which ip/make_trimdac.py types out |
| Extracted netlist | build/extracted/fantrace.spice, flat, capacitance only | `signoff extract signoff/fantrace_macro.toml fantrace` |
| Verilog (ports only) | ip/fantrace.v, module fantrace with VDD and VSS under USE_POWER_PINS | hand-written, and tests/test_views.py checks that its ports, the LEF's pins and the subcircuit's ports are one set |
| Behavioural model | model/fantrace.va, compiled to build/fantrace.osdi | `make model` (OpenVAF) |

Integration notes:

- The chip's grid lands on the rings, on any side. The LEF obstructs metal1 to metal4 over the whole macro and leaves metal5 free. Over the macro, metal5 should carry the supply grid alone, and no signal should cross the input channel (x = 336 to 380 um, from the bottom edge to y = 274 um) or the op amps.
- INP and INN should arrive at the bottom edge as a pair, away from digital routing and from the radio's lines, with VSS beside them as inside the macro.
- REF feeds R4 of the difference stage (100 kOhm a leg), so its source resistance unbalances the bridge. By hand, 10 Ohm costs 1e-4 of R4, which alone would hold the CMRR to about 104 dB, and 84 Ohm alone would bring it to 85 dB. REF should come from a buffer.
- The trim pins, EN and LOEN are static CMOS levels on the VDD rail. A pin tied to VDD carries the supply ripple into the trim DAC (datasheet, Pins).
- LOFFP and LOFFN drive the chip's logic on the same rail (100 fF in the benches). They are not defined while the supply ramps with LOEN high, before the bias starts, so they should be read once the chip's power-on reset has ended (datasheet, Lead-off detection).

## Use

The project needs ngspice (45), the SKY130 kit (sky130A) under PDK_ROOT, Magic (8.3) with the kit's magicrc, OpenVAF for the model, Icarus Verilog (iverilog) for the test that compiles the Verilog view, Python 3 with numpy, scipy and pytest (the Makefile installs them into .venv), and `signoff`, the sign-off tool. The layout pictures need KLayout's Python module ($PYTHON_EXE). The last line that `signoff run` prints decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make trim     # production trim at tt, 27 C and 1.8 V, on transistors
make check    # unit tests, then signoff run on each configuration in signoff/
```

`make check` also compiles the model and draws every layout into build/, the top cell's GDS and LEF included. Outside CI, `make layout` also writes the pictures doc/layout.png, doc/bias_layout.png, doc/gain_layout.png, doc/leadoff_layout.png and doc/macro_layout.png, `make crossings` writes doc/crossings.md, `make modes` writes doc/records/modes.md, `make plots` the datasheet's curves, wake-up plot and lead-off plot, and `make records` the long records on the model (doc/records/, with the card fitted at tt copied to model/fantrace_tt.spice).

`make trim` shorts the inputs at the body, searches A1's code over the seven bits and then compares the codes on either side, printing each step, and ends with the code and the residual input offset.

## Files

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block: fantrace (top), fantrace_opamp, fantrace_trimdac (typed out by make_trimdac.py), fantrace_bias, fantrace_gain, fantrace_leadoff; and fantrace.v, the macro's port-only Verilog view |
| layout/ | fantrace_opamp.tcl (the op amp with its trim DAC), fantrace_bias.tcl, fantrace_gain.tcl, fantrace_leadoff.tcl and fantrace.tcl (the top cell, with its LEF) in Magic Tcl, and primitives.tcl, the drawing primitives that they share |
| benches/ | ngspice decks for the sign-off benches, and electrode.spice, the electrode model that they share |
| model/ | fantrace.va, the Verilog-A model, and fantrace_tt.spice, its card fitted at tt (generated by `make records`) |
| fantrace/ | trim search and command, sine fit, noise shares by block, the model bench and its fits, the long records on the model, the crossings and mode-change runners, and the readers of the macro's views for their test |
| signoff/ | fantrace.toml (kind models, every locked row), fantrace_opamp.toml, fantrace_bias.toml, fantrace_gain.toml and fantrace_leadoff.toml (kind analog, the drawn blocks), fantrace_macro.toml (kind analog, the whole macro with its LEF), crossings/ and modes/ (runs outside CI), the locked limits (an exact copy) and the pending list |
| tests/ | unit tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet with its plots (made by plots.py and layout_picture.py), design review, design notes, the crossing record and the records on the model and of the mode changes (generated) |
