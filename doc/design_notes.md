# Design notes

We keep here each design failure met while building fantrace, with its cause and the fix. Figures come from schematic runs (transistors, estimated wire loads, no extraction) unless a note says otherwise.

## Op amp

- **The lvt pair never reaches weak inversion.** With L = 4 the pair gave gm(M1) = 78 uS at 5 uA, because gm/Id of pfet_01v8_lvt saturates near 19 to 22 per volt in this kit even at W/L = 800. L went to 1.6 and W up, for 95 uS. The weak-inversion gm = I / (n UT) assumed in fantrace architecture (Op amp) does not hold, which also changed the VBT rule (see Bias).
- **Low DC gain at ff_hot.** M6 sat at the edge of saturation (Vsd 0.385 V against Vsd,sat 0.37 V) and the gain fell to 63 dB. The mirror went to W/L = 3 (24 / 8) and M8 to W = 40, L = 1, which raises Vsg of M8 and gives M6 room. The DC gain at ff_hot is 79 to 81 dB.
- **Flicker noise of the sinks.** The first cut read 4.7 uVrms, mostly from M10/M11. The kit's flicker model scales as Id / L^2 and does not fall with W, so each sink unit is now two L = 20 devices in series (L = 40 in all). The op amp alone reads 1.8 uVrms at tt.
- **Models stop at L = 20.** L = 30 failed with "could not find a valid modelname". Long devices are series stacks of L = 20 units.
- **Phase margin of the common-mode follower.** With Cc = 3.2 pF the light-load follower kept 31 degrees. Cc went to 12.8 pF (80 x 80 um MIM).
- **VBT reference in the op amp's own test deck.** One W = 48, nf = 48 device gave 6.9 nA a unit where 48 separate W = 1, L = 8 devices give 8.3 nA. The reference is now 48 repeated instances, like the DAC units.

- **DNL at the MSB.** With one W = 1, L = 8 device a unit, the mid-code step has a DNL of about 1.15 LSB at 3 sigma, above the 1 LSB aim. The trimmed offset still stays at 90 uV or below on the eight samples, because the step (172 uV) and the neighbour comparison leave room. A unit of four devices (two in series, two in parallel) brought the DNL within 0.23 LSB in a scratch run, at four times the gate load on VBT, so it waits for the layout.
- **CMRR under mismatch at ff_hot, traced to the cascodes.** The cmrr bench now prints each input op amp's input error under common mode (A1's and A2's shares, signed, in ppm of the common mode) beside the total. At ff_hot the shares were -5 to -250 ppm (A1) and 78 to 282 ppm (A2) over the eight samples, against 30 to 56 ppm at tt. Three tries at the plan's suspects moved little (cmrr bench, ff_hot, 8 samples, schematic):

  | Try | Change | Worst of 8 |
  |---|---|---|
  | 1 | tail M7 at L = 8 (W = 128, nf = 16) and M12 to match | 71.5 dB |
  | 2 | input pair at L = 3.2 (W = 200, nf = 20) | 76.4 dB |
  | 3 | mirror M5/M6 at W = 48 | 73.8 dB |

  The baseline with nine Cc units read 74.2 dB (the draw moves with the netlist, so 68.4 dB before). We then put 1 mV in series with one gate at a time at ff_hot (no mismatch) and read A1's share. M3 and M4 moved it by +47 and -48 ppm a millivolt, every other device by 13 ppm or less. At W = 5, L = 1 their Vt sigma is about 2 mV, which is the spread we saw. The cascodes went to W = 40, L = 1 (nf = 4), with the VCN reference device scaled to keep the folding nodes where they were (W = 32, L = 1, nf = 4); the stretch tries below took them to W = 80. The sweep that chose the size:

  | M3/M4 | Worst of 24 (3 corners x 8) | Gain margin, input common mode |
  |---|---|---|
  | W = 20, L = 4 | 87.7 dB | 7.8 dB, missed |
  | W = 10, L = 2 | 81.0 dB | 14.6 dB |
  | W = 20, L = 2 | 84.3 dB | 13.8 dB |
  | W = 20, L = 1 | 80.7 dB | 17.8 dB |
  | W = 40, L = 1 | 84.0 dB | 16.7 dB |

  Longer cascodes put their gate capacitance on X2, the node that Cc returns to, and cost gain margin. The remaining common part of the shares (about -150 ppm for A1 and +150 ppm for A2 at ff_hot, 40 ppm at tt) is the follower's finite loop gain (79 dB at ff_hot against 88 dB at tt), which cancels between A1 and A2.
- **CMRR on the extracted op amp, and the stretch row.** The first CI run on the extracted op amp read 75.3 dB at worst (ff_hot, sample 7) where the schematic had read 84.0 dB with the same seeds. The extraction splits each multi-finger device into one device a finger, so every sample draws a different mismatch, and the input op amps' shares at ff_hot spread by 120 to 135 ppm over the eight samples against 44 to 55 ppm on the schematic. That met the 70 dB row and missed the 85 dB stretch row. Three recorded tries at the stretch row followed, each a `signoff sim signoff/fantrace.toml cmrr` run at tt, ss_cold and ff_hot (8 samples each, extracted op amp). Since any change of device count moves every sample's draws, the table gives the standard deviation of the total share over the eight ff_hot samples beside the worst figure.

  | Try | Change | Worst, ff_hot | Worst, tt / ss_cold | Total share sigma, ff_hot |
  |---|---|---|---|---|
  | before | (first extracted run) | 75.3 dB | 80.6 / 80.8 dB | 91 ppm |
  | 1 | R3 and R4 each two parallel strings of the same unit, four times the area | 83.1 dB | 92.1 / 91.8 dB | 55 ppm |
  | 2 | and the cascodes M3/M4 at W = 80, L = 1 (VCN reference W = 64) | 79.5 dB | 88.9 / 89.4 dB | 49 ppm |
  | 3 | and the VCN string cut from 12 to 9 units, which lowers the folding nodes | 85.8 dB | 89.2 / 89.8 dB | 24 ppm |

  Try 1 took the bridge's share from a sigma of 38 ppm to 11 ppm and left A1 and A2. Try 2 halved the cascodes' Vt variance, yet the op amps' shares still spread by 19 and 42 ppm. A gate-offset scan on the schematic at ff_hot (no mismatch, 1 mV in series with one gate at a time in A1) then showed why the cascodes matter at ff_hot alone: they move A1's share by 47 ppm a millivolt at ff_hot and by 4.7 at tt. At ff_hot the lvt pair has only 0.28 V of Vsd, where its output conductance changes steeply with Vsd. A cascode Vt step puts X1 and X2 apart, the two halves of the pair then differ in output conductance, and the common mode, which moves TAIL against the fixed folding nodes, turns that into a differential current. Moving both cascode gates down by 50, 80 and 100 mV in the scan cut the figure to 27, 20 and 16 ppm a millivolt, while the sinks' figures rose from 11 to 15 ppm a millivolt. Try 3 lowers the folding nodes by about 80 mV at ff_hot (0.35 V there, 0.28 V at tt, 0.25 V at ss_cold), which leaves the pair 0.36 V and the sinks about 30 mV above saturation at ff_hot. With 10 units the worst read 84.3 dB, with 9 units 85.8 dB, and the stretch row is met at every corner (85.9 dB at worst in the CI run of commit 8751cff, after the two bias mends below, 85.1 dB in the CI run of 4b4112e, whose draws moved with the drawn bias, and 86.0 dB on the CI run named in the README, with the network drawn as well). The costs are the bridge's area, 96 units of 5.73 x 220 um or about 121,000 um2 of resistor body against 30,000 um2 before, and loop margin. The bridge's fourfold capacitance sits in A3's feedback path: at ff_hot the output loop read 78.8 deg and 17.4 dB with the first bridge and 66.1 deg and 14.7 dB with the new one (loop_output bench, same netlist otherwise). The wider cascodes load X2, where Cc returns, and with the lower folding nodes the input common-mode loop went from 79.1 deg and 15.0 dB to 65.0 deg and 12.2 dB at ff_hot. Every margin row is still met at every corner (CI run named in the README) and at the crossings (doc/crossings.md).

  Try 3 brought out two faults of the bias, both mended before the CI run (see Bias): the VCN line rang at 3.8 MHz at ff_hot, and the start-up kick stayed half on at ff_hot.
- **The op amp alone is not a unity follower on its own input.** Driving its inverting input directly, the follower sees the pair's gate capacitance (about 10 pF) as a load, and the pole pair of the compensation peaks near 7 MHz. The gain margin read 3 to 5 dB with 150 kOhm and -3 dB with 20 pF (follower bench, extracted op amp). Every loop in fantrace closes through R1 or R3 || R4, which isolate that capacitance, so the op amp's own row in the analog configuration is A1's common-mode loop (50 kOhm into the inverting input, 150 kOhm to REF), at 74 deg and 20 dB at worst.

## Bias

- **The VBT rule was wrong for this pair.** fantrace architecture (Op amp) asked for I_T x T / I_B flat within 5%, on the assumption that gm(M1) goes as I_B / (n UT). The first bias met that rule (+0.4% / -1.5% at tt), yet the DAC step moved 9 to 11% from -20 to 85 C, because the pair runs in moderate inversion and its gm rises only as about T^0.55. I_T is now about three quarters PTAT and one quarter Vgs / R, and the rule is the DAC step itself, held within 5% of its 27 C value by the trim_lsb_spread row.
- **mult= is ignored on the kit's devices.** The first core ran at K = 1. Every multiple is now a repeated instance.
- **pfet_01v8 W = 0.42, L = 20 stops ngspice at ss** with a negative Pclm. No device of that size is used.
- **Start-up that cost current.** An always-on pull-up for the kick node drew 0.2 to 0.5 uA. Its gate now sits on VCN, so it is below threshold once the bias runs (50 nA at ff_hot at most).
- **Capacitor start-up left a second DC solution.** A MIM kick capacitor kept the zero state as an operating point and made VBT slow (22 to 24 us). The VCN pull-up and a VBT precharge follower replaced it, and .op now finds the running state at every corner.
- **Bias current at ff_hot** is 17.0 uA against a 15 uA budget, because I_B rises at low resistance and 85 C. It is 13.0 uA at tt. The supply row is unaffected.
- **Start-up from leakage at ff_hot.** With the start-up device removed the core still starts at ff_hot, after 76 us on the schematic bias, after 27 us on the extracted bias with the network as schematic, after 43 us with the op amps, the bias and the gain network extracted (CI run of 913b78a), and after 61.7 us with the lead-off block extracted as well (CI run named in the README), outside the 50 us limit. The planted fault that removes the start-up device is caught at tt and ss_cold, where the bias never starts, and now at ff_hot too.
- **VCN rang at 3.8 MHz at ff_hot.** With the wider cascodes and the lower VCN string, the signal and headroom transients at ff_hot ran 20 minutes instead of one, and a run with the outputs saved showed VCN, VBP and every folding node swinging by 4 to 18 mV at 3.84 MHz (headroom bench, ff_hot, eoffset -50 mV, extracted op amp). The six cascode gates of the three op amps hang on VCN with about 4 pF and couple their folding nodes into it, so the shared line closes a loop through every cascode at once. An ideal 1 pF capacitor from VCN to VSS, added to a scratch copy of that deck, already stopped it. VCN now carries two nfet MOS capacitors of W = 20, L = 15 (about 5 pF, inverted at every corner), and the headroom bench at ff_hot runs in 48 s again.
- **The start-up kick stayed on at ff_hot.** Lowering VCN by about 0.1 V at ff_hot raised the Vsg of Xkick_pull, whose gate is on VCN, and the W = 1 sense device no longer held kick down: kick sat at 0.56 V, Xstart fed VBP from VDD, and the PSRR at 100 kHz fell from 59 to 40 dB at ff_hot (psrr bench, extracted op amp; with 11 string units it read 59.1 dB, with 10 units 40.9 dB). Xkick_sense is now W = 4 and Xkick_pull L = 8, which holds kick at 9 mV at ff_hot and leaves the start-up time at 14.7 to 19.9 us over the corners (startup bench).

## Power-down

- **The CTAT loop can hold a leakage-fed state.** With its feed parked off, the loop of Xctat_sense and Xctat_follow has no current source, but a few pA into ctat_drain can bias the sense device far enough up its gate to leave tenths of a microampere in the 470 kOhm string, drawn from VDD through the lvt mirror. ctat_drain has its own park to VSS, so Xctat_follow is held off. This was found by working the parked bias through by hand, before the first power-down run.
- **Trapezoidal ringing read as negative supply current.** The first idle_off runs read -38 to -53 nA with EN low, and a run split by block showed every op amp pushing current back into VDD. The sign of the current alternated from step to step at a 20 us step, the signature of trapezoidal ringing on the floating nodes of the parked op amps (scratch copy of the deck, tt, schematic). With Gear integration the same run reads +0.96 nA at 1 ms and +0.75 nA at 2 ms, falling to 0.6 nA after 12 ms. The power-down decks use Gear.
- **The parked op amps settle slowly.** Parking GS and the tail drags the floating folding nodes and the sinks' middle nodes down to about -0.15 V, from where they creep back over milliseconds through leakage alone. The supply current moves by a few percent over the idle_off window, so the deck asks its two halves to agree within 5% or within 5 nA, which is 5% of the limit at tt.
- **Figures far below their limits.** The input currents read about 1e-5 nA with EN high on the schematic, and the sign-off tool refused them as "not measured", taking a figure so far below its unit for a missing prefix. The bench lists its current figures as printed as they are (as_printed).
- **OUT swings far on wake-up.** When EN rises, OUT runs to about 0.9 V below REF and then 0.8 V above it before it settles, about 13 us after the edge at tt (wake bench, schematic). On the extracted op amp and bias the overshoot is 0.25 V (wake plot in the datasheet). It passes through the band on the way, so the wake-up figure is the last exit from the band and not the first entry.
- **REF carries the drivers' leakage.** With EN low at ff_hot, 107.9 nA leaves through REF and OUT rests 27.1 mV above it. A scratch copy of the idle_off deck put zero-volt probes on each block's supply and on every pin between the op amps and the gain network, and saved the drivers' device currents (`signoff sim` of that copy with `--corner ff_hot --schematic`). The current is the subthreshold leakage of M8 in each op amp. Y2 is parked within 1.1 uV of VDD, yet M8, an lvt pfet of W = 40 and L = 1 with 1.05 V across it, still passes 36.2 to 36.4 nA. M9, its gate parked at VSS, sinks 0.09 nA, and the drain junctions of M8 and M9 carry 0.003 and 0.015 nA. Each op amp therefore drives 36.0 to 36.1 nA into its output, and the three currents flow through the network to REF, which leaves out1, out2 and OUT 14.3, 22.3 and 27.1 mV above REF. The op amps' inputs take under 0.1 nA each. The same leakage is 108 nA of the 125.5 nA that the supply delivers at ff_hot, where each op amp draws 40.2 to 40.3 nA and the bias 4.8 nA. At tt M8 passes 0.13 nA and OUT rests 0.07 mV above REF. With every block extracted, the same probes read 36.5 nA from each op amp, 109.3 nA through REF and 27.4 mV on OUT. The power-down rows are met, so nothing was changed.
- **The start-up fault patch no longer applied.** Opening Xkick_pull's source changed the line beside Xstart, so the planted patch that deletes Xstart was made again, now against the schematic and the bias script together.

## Lead-off detection

The figures of this section come from scratch runs of the bias and the lead-off block alone (schematics, the sign-off tool's models and .spiceinit) and from `signoff sim` runs of the whole macro with the lead-off block as its schematic and every other block extracted, as each note says.

- **The sources' share of I_B.** A copy of the bias mirror at L = 16 (W = 8, like the mirror's own L = 2 device) carried 268, 206 and 361 nA at tt, ss_cold and ff_hot against I_B of 2519, 1892 and 3440 nA, a ratio of 0.1066, 0.1090 and 0.1049 (scratch run). A six-to-one nfet mirror and a nine-to-one pfet mirror of the source's own unit then give 5.09, 3.81 and 6.95 nA into 0.5 V, inside the 3 to 8 nA row with 0.8 nA to spare at ss_cold and 1.0 nA at ff_hot. Each source still gives 5.06 nA at 0.75 VDD (tt), so it stays saturated up to the threshold.
- **Hysteresis by switching the threshold chattered.** The first comparators took their reference from one of two divider taps (18/24 and 17/24 of VDD), chosen by pfet switches driven by the flag. On a slow ramp of INP the flag rose and fell three times within 1 us at tt, and the hysteresis read zero at tt and ss_cold (83 mV at ff_hot). The flag's rising edge couples through the gate of the switch that turns off into the threshold node, which lifts the threshold above the input that had just crossed it. The comparators now have cross-coupled loads four times their diode loads and a single tap at 18/24: the rising threshold is 0.770, 0.768 and 0.770 VDD and the hysteresis 70, 58 and 79 mV at tt, ss_cold and ff_hot, with one clean edge each way (scratch run, INP ramped at 1.6 V/ms). With loads 2.5 times the diodes the hysteresis was 32 mV at ss_cold, too close to the 30 mV aim.
- **A flag pulse on every enable.** With the divider cut at its top, the threshold started from VSS when LOEN rose, and the second stage started in its lead-off state, so both flags went high for about 1 us (scratch run). The divider's switch now sits at its foot, so an idle string rests at VDD and the threshold falls from above, and the second stage is driven from the side of the pair that stays high while the lead is on and while the stage is unbiased.
- **Flags high while the bias starts.** With LOEN tied high, the flags rose to 0.9 to 1.4 V for about 2 us during the 10 us supply ramp (startup bench at tt with lead_off=1, 1.35 V; scratch runs at every corner), and would have done the same for the bias's start-up time after every rising EN. Until VBP runs the second stages have no load current, and their pfets' drain junctions and leakage pull lead_off up with VDD. The first mend was a 20 nA copy of the sources' mirror (ready), reset while the block is off and weighted to VSS by a MOS capacitor, whose inverter (hold) parked both second-stage outputs until the mirror ran. It held the flags at 9 to 50 mV through the ramp on the schematic, but on the extracted block the flags still rose to 0.9 to 1.3 V (modes record before the mend): the wiring put 8.5 fF from LOEN, which the benches ramp with VDD, onto ready. hold is now set high by a pfet while the block is off and released by an nfet on the reference mirror's gate, two devices in place of five. After EN rises with both leads on, the flags stay below 0.25 mV at every corner (scratch runs of the extracted block with the bias schematic). Through a supply ramp with LOEN high, hold has only its coupling, which the inputs' 15 fF each outweigh, and the flags still follow VDD for a few microseconds while VDD passes about 0.9 to 1.4 V (1.34 V peak at tt in the same scratch run). They are low from the end of the ramp on. The modes record keeps the ramp row as a miss with this cause. A full mend needs a power-on detector, a new block.
- **The electrodes settle from the op amps' start for about 15 ms.** When the op amps start, their input gates put charge on both electrodes, which relaxes through Rp Cp (2.9 ms) and, on INP's side of the offset decks, through the 51 kOhm || 47 nF imbalance (2.4 ms). With +50 mV on INP's electrode the charge is unequal, and the first enable deck, which raised LOEN at 3 ms, read a 2.2 mV input-referred step that did not return when LOEN fell (2.0 mV). The input difference was still moving from 45 to 50 mV over the first 10 ms. The offset deck now switches LOEN at 15 ms. The enable deck first switched it at 20 ms, and at ff_hot OUT still moved by more than 0.15 mV over the last 2 ms before that edge, so the deck stopped with no figure (modes run); it now switches LOEN at 30 ms and falls at 50 ms. The offset step then reads 0.254 mV at tt, the 5 nA times 51 kOhm of the estimate (leadoff_offset bench; 0.305 mV with LOEN raised at 3 ms), and the enable deck reads 0.254 mV up and 0.0008 mV back at tt (Mode-change record).
- **A fast release at one crossing, not traced.** At ss_rc_low (ss devices, low R and C, -20 C, 1.62 V) the leadoff bench's release read 10 us for both leads, where every other corner and crossing read 2 to 7 ms: OUT came back within 1.5 mV of its value before the opening almost as soon as the lead closed, instead of relaxing from a few millivolts through the electrode (Crossings record). The row is met either way, and we have not found why the pin's charge moves the electrode less there.
- **Both leads off together leave OUT near REF.** With both leads open, both inputs rise toward VDD together, so OUT barely moves and the release is the flags' fall alone, 9 us at tt (leadoff_both deck, modes configuration). The sign-off tool took that figure for one printed in the wrong unit, and the deck lists it as printed (as_printed).

## Benches and measurement

- **ngspice drops the spaces of an `if` condition.** The first lead-off mode decks wrote vector expressions such as `vecmax((time lt 4e-3) * ...)` inside `if`, and ngspice read `timelt4e` as one vector name and voided the run. Every such expression is now computed by `let` before the `if`.

- **A dead bias voided the start-up row instead of failing it.** The start-up bench first quit without a figure when the bias never started, and the sign-off tool counts a run with no value as an error, not as a miss, so the planted fault that removes the start-up device was not caught. The bench now prints the length of its window (120 us) as the settling time when a line is off or still moving at the end, which fails the row. The other benches still print nothing on a dead bias.

- **Hand runs differ from sign-off runs.** The sign-off tool runs ngspice with the kit's compatibility setting (ngbehavior=hsa), which reads nf= devices differently. A CMRR deck gave 88.6 dB by hand and 79.1 dB under the tool until the same .spiceinit was used. Only figures from the tool's runs are quoted in the README.
- **The loop decks stopped on an underflow.** At the crossing with ff devices, high R and C, 85 C and 1.98 V, the output loop's Middlebrook combination read exactly 0 at 668 MHz, where the loop gain is far below -180 dB, and db() stopped the deck with no figure (crossings run). The loop, input-loop and follower decks now sweep to 100 MHz, a decade above the highest pole that bears on a margin, and every margin at the three corners read the same to the printed digit afterwards (loop_input and loop_output, one run a corner).
- **Noise integral reads low on a coarse sweep.** At 20 points a decade the 0.5 to 150 Hz integral read up to 0.9% low, shrinking as 1/N. The noise deck sweeps 200 points a decade (about -0.1%).
- **Noise shares by block.** ngspice has no wildcard over vector names, so the deck writes every device's noise to a file and a post script (fantrace.noiseshares) sums it by block. The script fails if the sources do not add up to the total within 2%.
- **One electrode model.** Every deck repeated Rs, Rp and Cp for each electrode, and the trim bench typed its own copy. The network is now the subcircuit `electrode` in benches/electrode.spice, with a parameter noisy (default 1) for the resistors, and every deck and the trim bench include it. The half-cell sources stay in the decks, because the decks drive and alter them by name. The sign-off tool reads a deck's own .include files into the deck that it runs, comments removed. It looks for a relative path beside the including file first and then from the project's root, so a bench file needs no entry in the configuration. Every figure at tt read the same to the last printed digit after the change, the noise deck's electrode share (noise_electrodes_uvrms, switched by alterparam through the subcircuit's parameter) included.
- **Tail margin from nets.** The headroom bench read vds and vdsat of M7 inside each op amp, names that the extracted op amp does not keep. The bench now places its own copy of M7 (same device and size) with its gate on a copy of VBP and its drain on a copy of the op amp's TAIL, both from voltage-controlled sources that draw nothing from the amplifier, and reads the copy's vds and vdsat. On the schematic the figure is unchanged at tt, ss_cold and ff_hot (both electrode offsets, and at -20 C and 1.62 V). On the extracted op amp it reads 551.3 mV at tt with +50 mV on INP's electrode, where the old deck stopped on the missing device vectors. Note that in a mismatch sample the copy draws its own threshold, so the figure there is off by M7's mismatch. The headroom rows are not sampled.
- **Noise shares with the DAC in its op amp.** The extracted op amp is flat, and its DAC's devices cannot be told from its own. Each DAC now counts with its op amp on the schematic too, so the shares read the same on both netlists (noise_a1_uvrms = 1.768 at tt on both, where the schematic printed 1.711 for A1 and 0.448 for its DAC before).
- **Drift by the box method.** The trim bench printed the slope between -20 and 85 C, which reads 0 on a bowed curve with equal ends. It now prints the largest minus the smallest offset at -20, 27 and 85 C with the 27 C code kept, over 105 K. The trimmed offset stands for 27 C. At tt the curve is monotonic and both read 0.072 uV/C.
- **The trim search loaded the circuit for every code.** The trim command started a batch run of ngspice for each code that the search tried, so each step read the kit's models and expanded the netlist again, about half of its time. With the 55 trim runs of CI that brought CI to 224.6 core-minutes of user time on this machine (CI run of 1b46890), above its budget of 180. The search now keeps one ngspice process in pipe mode and alters the trim pins between codes, each pin driven through its 1 kOhm from a source of its own. The repeat at mid-code, the held point and the drift points stay runs of their own, so the repeat still checks that a fresh process draws the mismatch that the search saw. Every figure of the next CI run (d1ac653) equals the one before, the trim runs took 2674 s in all against 3824 s, and CI took 218 core-minutes, still above the budget (README, Open items).

## Model

The figures of this section come from model bench runs at tt on the op amp as it stood before the CMRR stretch tries (cascodes W = 40, twelve VCN string units, the first bridge). The present model figures are in the README's results.

- **The supply path has two zeros.** With the trim pins tied to the rails, the VDD-to-output gain of the macro is flat near 3e-5 up to a zero at about 270 Hz, rises with a slope of one, and rises again from about 70 kHz before its poles near 0.5 MHz. The plan's form with one zero and two poles, fitted from 1 Hz to 20 MHz, left an rms error of 42% on H and read the PSRR at 100 kHz 1.87 dB above the transistors (first model bench run, tt, extracted op amp). With a second zero and the fit band ending at 1 MHz, the error on H is 3.8% and the PSRR agrees within 0.29 dB. Above about 2 MHz the macro has further poles that two poles cannot follow, and none of them bears on the 100 kHz figure.
- **The trim step bows with temperature.** The span from code 0 to code 127 is 1.6% larger at -20 C and 0.35% larger at 85 C than at 27 C (tt). With the plan's linear term alone, the model's offset at codes 0 and 127 was 127 uV off at -20 C. The step now has a square term as well, fitted exactly through the three temperatures, like the mid-code offset. The largest offset error left is 34 uV, at code 127 and 27 C, where the transistors' bits do not add exactly.
- **Flicker noise falls as f^-0.86.** The macro's input noise density falls by 2.7 times a decade below 10 Hz, not by the square root of ten. A fit of en^2 + kf / f read 2.30 uVrms from 0.5 to 150 Hz where the transistors read 2.57 uVrms. The exponent is now a fitted parameter (flicker_noise takes it as its second argument), and the model reads 2.572 against 2.571 uVrms at tt.
- **TRIM6 carries the supply ripple.** With the trim pins driven from a quiet source, the macro's low-frequency supply gain is 1.9e-6 (zero near 17 Hz). Tied to VDD, as on the chip and in the psrr bench, TRIM6 brings it to 3e-5, so the supply rejection below a few hundred hertz is 110 dB rather than 134 dB. At 100 kHz the two read the same within 0.01 dB. The model bench ties the pins to the rails for its AC runs, so its transistor PSRR equals the psrr bench's (54.01 dB at tt).
- **ngspice names its noise plots from a shared counter.** After two AC sweeps and two single-point runs the spectrum of .noise was plot noise4, not noise1. The bench selects it with `setplot previous` right after the analysis.
- **The model's gain is held at the macro's DC gain.** Fitted freely with relative weights, the gain came out 0.13% above the macro's 9.9919 V/V to buy a better fit near the poles. The gain is now the macro's at 1 Hz and only the poles are fitted.

- **The enable factor's shape is held, not fitted.** With a fixed tanh width and a fitted threshold, the fit has no solution unless the wake-up lies between about 1.07 and 1.5 times the dead time. A width fitted from a measured dead time (the time for A1's output to come half-way back) worked on the healthy macro, but with the Cc fault at tt A1's output never falls below half, and the model bench stopped with no figure, which the sign-off tool does not count as a catch. The threshold and width are now held at 0.5 and 0.063 of the state's swing, and only the two poles come from the wake-up time. The model's dead time is then 0.69 of its wake-up, where A1's output returned at 0.71, 0.66 and 0.69 of it at tt, ss_cold and ff_hot (model bench, schematic).
- **The model's OUT had to leave the band.** With OUT driven toward REF alone while the factor rose, the model's output never left the 1.5 mV band and its wake-up read zero. OUT is now driven from VSS toward the factor times (REF plus the signal path), with the drive scaled by the factor too, so it is pulled toward VSS while the bias starts, as the macro's output is. The load current now returns through VSS rather than REF, which no figure reads.

## Cc fault

With Cc returned to Y2 in both the schematic and the layout script, LVS still matches (the two agree), so only the simulation can find it. The CI run of 913b78a read, on the extracted faulted op amp (the CI run named in the README gives the same range, 26.9 to 33.3 dB and 24.0 to 32.5 dB):

| Corner | PSRR at 100 kHz, transistors | Model's own PSRR | Model against transistors |
|---|---|---|---|
| tt | 30.2 dB | 28.7 dB | 1.5 dB |
| ss_cold | 26.9 dB | 24.0 dB | 2.8 dB |
| ff_hot | 33.3 dB | 32.5 dB | 0.8 dB |

The plan expected 31 to 33 dB at every corner. ss_cold reads lower, because the differential gain at 100 kHz is also lower there (8.2 V/V). With the fault the loop of the input op amps peaks, and two real poles fit A only to 29 to 38% rms, which is why the model's error grows to 2.8 dB at ss_cold, still inside the 3 dB of model_psrr (a row that the fault's entries do not judge). In a single run while designing (tt), the input common-mode loop kept only 29.9 deg and 4.3 dB with the fault, so the margin rows fail as well.

## Floorplan

The macro's outline was set before the top cell was drawn, from the drawn op amp and bias and from the kit's resistor units (a 5p73 unit of l = 220 is 225.8 um tall at a pitch of 6.21 um). The floorplan below is the one drawn by layout/fantrace.tcl, with the sizes that its run prints.

| Part | Size | Area |
|---|---|---|
| A1, A2 and A3, one op amp cell each | 313.5 x 213.2 um | 200,532 um2 |
| Gain network, two bridge rows of 50 units with the first-stage row between them | 654.2 x 245.5 um | 160,611 um2 |
| Bias | 105.7 x 122.6 um | 12,957 um2 |
| VSS ring outside and VDD ring inside, 8 um of metal4 each, 2 um apart, 1 um from the edge | 19 um on every side | 53,600 um2 |
| Input channel between A1 and A2 (and between the bias and A3), 44 um wide | | 18,800 um2 |
| p-tap guard ring round A1, A2 and the channel (1.4 um wide, 1.5 um from the cells), the gap above it for the trim lines and the first-stage outputs, the gap under the bridge | | 23,300 um2 |
| Left of and above the bias in the middle row, unused | | 54,700 um2 |
| Macro | 715.78 x 732.75 um | 524,488 um2 |

- A1 and A2 form the bottom row, mirrored about the axis between INP and INN, so that every pin of both faces the input channel. A3 sits above A2 with its pins on the same channel, and the bias sits across the channel from it.
- The gain network spans the top. Its first-stage row lies on the axis, and its bridge rows to either side.
- The macro is 0.524 mm2, within the 0.6 mm2 budget and the 0.55 mm2 target. The plan's rough estimate was 0.53 mm2. With the lead-off cell added under A1 and A2 it is 715.78 x 766.975 um, 0.549 mm2 (Layout, The macro grew at the bottom).
- The unused corner beside the bias, and the op amp's own empty corner under Cc (about 93 x 121 um in each cell), were left as they are because the target is met. Together they hold about 0.09 mm2, if the macro ever has to shrink.

## Margins with the network drawn

The extracted gain network adds its wiring to out1, out2, pa, na and OUT (52 fF on each first-stage output, 93 fF on each of A3's inputs with 40 fF between them, 66 fF on OUT, in the extraction of the network alone), while the top's estimated wire loads (100 to 150 fF on out1, out2 and the bias lines) left the schematic. The resistor bodies' capacitance is in the kit's device model, so it was there on the schematic too. Every margin row was read again with every block extracted (`signoff run signoff/fantrace.toml` in the working tree, worst corner ff_hot in every row):

| Row | Gain network schematic | Gain network extracted |
|---|---|---|
| phase_margin_input_cm | 64.9 deg | 64.8 deg |
| gain_margin_input_cm | 12.2 dB | 12.2 dB |
| phase_margin_input_dm | 90.6 deg | 90.6 deg |
| gain_margin_input_dm | 27.3 dB | 27.3 dB |
| phase_margin_output | 66.1 deg | 64.6 deg |
| gain_margin_output | 14.7 dB | 14.7 dB |

The input loops did not move. The output loop lost 1.5 deg. The wiring on pa and na (93 fF each) makes a pole with R3 || R4 (33 kOhm) near 52 MHz in A3's feedback path, which we take to be the cause. We did not split the loss further. The thinnest margin is still the input common-mode loop's gain margin, 12.2 dB against 10 dB.

## Layout

- **gencell's w is one finger.** The generator draws nf fingers of width w, while LVS reads the schematic's w as the total and ignores nf. A schematic device of w = W, nf = N is drawn as `w W/N nf N`, and a first try that drew `w 2 nf 2` for w = 2, nf = 2 failed LVS on the width.
- **gencell places by the bounding box.** The device's bounding box, not its origin, lands at the box corner, and the offset differs by device (a pfet's box holds its own n-well). The script measures the offset once for each generated cell and moves the instance.
- **Procedure names that clash with Magic.** `snap` and `get` are Magic commands and the generator calls `snap internal`, so a script procedure of either name broke every gencell call with "wrong # args". The script's own helpers have other names.
- **Via1 on the generator's strips.** The source and drain strips are 0.23 um wide. A 0.26 um via1 on the long M5/M6 strips failed Magic's full rules (metal1 overlap of via1). Metal1 is grown by 0.06 um around every strip via.
- **Guard rings are local interconnect only.** The ring sides carry metal1 only with viagt, viagb and viagr set, and only then can the rings be tied to their nets.
- **The MIM array joins plates within a column.** `cap_mim_m3_1` with nx 3 and ny 3 joins the plates of each column only, so the three columns are joined in metal4 (top plates to OUT above the array, bottom plates to X2 below).
- **Off-grid vias lose their cut.** A via whose edge rounds to an odd size is written to GDS without a cut, which left two gates of the bias open in LVS until every via centre was put on the grid first. On the op amp the nfet park switch's gate via from the bar helper fell half a grid step off and opened ENB. Both switches' gate vias are placed on the grid.
- **Painting via2 over via1 erases the via1** in Magic, so a stacked via is drawn as two offset vias.
- **Guard-ring vias at the corners.** Combining the ring's side vias (viagl, viagr) with its top or bottom vias breaks the contact spacing rule at the corners, so each bias device's ring carries vias on two sides only.
- **The CTAT mirror row is turned.** Its 21 units (19 and two dummies) stand rotated by 90 degrees, so the row is 67 um long instead of over 100 um and fits beside the core.
- **The DAC's bit buses fill metal3 over the array.** Only metal4 and metal5 are free over the DAC, so X1 and X2 pass it in the right-hand channel. A VSS lane runs between X1 and X2 in the switch strip, which cut their mutual capacitance from 10.0 fF to 0.59 fF in the DAC's own extraction.
- **LVS does see a shorted bridge unit.** The plan expected LVS to merge each string into one resistor and to miss a unit shorted by a strap. The sign-off tool's LVS does merge series units, but it compares the merged lengths within 1%, and a leg's two parallel strings no longer merge once one of them differs. The planted slip (a strap across one unit of R4a's P string) therefore fails LVS as well as the network's ratio row (-32,258 ppm), and the gain network's configuration lists it once for each. A unit shorted in each of R4a's two strings, in a scratch copy, failed LVS too (L = 3,300 against 3,520 um).
- **The 5p73 ring carries metal1 on its sides only.** With viagl and viagr the generator puts metal1 on the ring's left and right sides, so the bridge's ties to the VSS rails leave from the side metal1 and the dummies' heads strap to it.
- **No room for a second dummy.** A bridge row of 50 units is 311.7 um wide, and two rows with the first-stage row between them take 654.2 um of the 660 um that the floorplan gave the network.
- **Bus order sets the bridge's coupling.** The first order of the metal2 buses under the bridge put 22 fF between OUT2 and PA with nothing to match it on the other leg. The order REF, OUT1, PA, NA, OUT2, OUT pairs every coupling with its mirror on the other leg. PA and NA still run side by side for about 600 um, with 40 fF between them (extraction of the network alone).
- **REF and OUT cross one unit each.** Their wires to the top edge, 24 and 12 um from the network's right end, each cross the body of one unit of the right row (an R4a unit under REF, an R4b unit under OUT). The extraction cannot show this coupling, because a resistor body is not a net.
- **Magic's LEF keeps only the labelled shape as a pin.** The first LEF gave VDD and VSS the top side of their rings alone, with the other three sides under OBS, where a chip's grid could not land. Each side of each ring now carries its own label of the same port. A label that fell on the centre shield's via3 made that via the whole pin, so the labels keep clear of the vias.
- **Magic adds a chip-level marker.** Magic writes its low-tap-density marker (81/14), the cell's outline shrunk by 250 um, into any cell large enough to hold it, so the macro's GDS carries one over its middle. The kit's deck then allows 15 um to a tap there instead of 6 um. Every leaf cell passes the 6 um rule in its own configuration, where no marker is written, and the top adds only the guard ring.
- **Two fingers are not one device.** The lead-off feed (W = 8, L = 16) drawn as two fingers of W = 4 gave 5.89 nA a source at tt on the extracted block, against 4.99 nA on the schematic. A schematic with the feed split into two W = 4 devices gave the same 5.89 nA, so the cause is the kit's model binning, not the wiring. The feed and the comparators' cross pairs are drawn as single fingers of W = 8, which sets the height of the lead-off cell's p-channel row. Where the generator draws several fingers, each finger has its own gate contact, and an m1 bar must join them, or LVS finds the second finger's gate floating.
- **The lead-off cell's track order sets the inputs' coupling.** In the first track order LOFFN ran beside VBP along the whole cell, which put 13.8 fF from a flag onto the op amps' shared bias line (0.56 fF on the top track), and LOEN beside INP alone gave INP 11 fF more coupling than INN. With threshold and hold beside both inputs, INP and INN read 43.0 and 42.3 fF in the block's extraction, and 42.6 and 42.2 fF once hold was redrawn (CI run named in the README).
- **The macro grew at the bottom.** The lead-off cell (447.2 x 37.8 um) spans the input axis below A1 and A2, so that INP and INN enter it straight from their pins. The macro went from 732.75 to 766.975 um tall (548,985 um2, under the 550,000 um2 target), with the lowest 3 um of the cell's divider rows under the VDD ring's bottom side, where only the ring's metal4 runs. LOEN, LOFFP and LOFFN reach the left edge below TRIM6 through a lane between the rings, since above EN there was no room without raising the middle row.
