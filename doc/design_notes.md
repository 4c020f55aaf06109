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
- **CMRR under mismatch at ff_hot.** Run by hand through the sign-off tool, two of eight samples at ff_hot fall below 70 dB (68.4 dB worst). The bridge is not the cause: in the worst sample the first stage converts common mode to differential, A1 at about 71 dB of its own and A2 at 81 dB. That points to the tail and tracking-bias output resistance against sink and pair mismatch. The CMRR row samples tt only, where the worst is 79.1 dB and the bridge sets it. The case is on the pending list until the op amp is improved.

## Bias

- **The VBT rule was wrong for this pair.** fantrace architecture (Op amp) asked for I_T x T / I_B flat within 5%, on the assumption that gm(M1) goes as I_B / (n UT). The first bias met that rule (+0.4% / -1.5% at tt), yet the DAC step moved 9 to 11% from -20 to 85 C, because the pair runs in moderate inversion and its gm rises only as about T^0.55. I_T is now about three quarters PTAT and one quarter Vgs / R, and the rule is the DAC step itself, held within 5% of its 27 C value by the trim_lsb_spread row.
- **mult= is ignored on the kit's devices.** The first core ran at K = 1. Every multiple is now a repeated instance.
- **pfet_01v8 W = 0.42, L = 20 stops ngspice at ss** with a negative Pclm. No device of that size is used.
- **Start-up that cost current.** An always-on pull-up for the kick node drew 0.2 to 0.5 uA. Its gate now sits on VCN, so it is below threshold once the bias runs (50 nA at ff_hot at most).
- **Capacitor start-up left a second DC solution.** A MIM kick capacitor kept the zero state as an operating point and made VBT slow (22 to 24 us). The VCN pull-up and a VBT precharge follower replaced it, and .op now finds the running state at every corner.
- **Bias current at ff_hot** is 17.0 uA against a 15 uA budget, because I_B rises at low resistance and 85 C. It is 13.0 uA at tt. The supply row is unaffected.
- **Start-up from leakage at ff_hot.** With the start-up device removed the core still starts at ff_hot, after 76 us. The planted fault therefore fails the start-up row at ff_hot on time and at tt and ss_cold on a bias that never starts.

## Benches and measurement

- **A dead bias voided the start-up row instead of failing it.** The start-up bench first quit without a figure when the bias never started, and the sign-off tool counts a run with no value as an error, not as a miss, so the planted fault that removes the start-up device was not caught. The bench now prints the length of its window (120 us) as the settling time when a line is off or still moving at the end, which fails the row. The other benches still print nothing on a dead bias.

- **Hand runs differ from sign-off runs.** The sign-off tool runs ngspice with the kit's compatibility setting (ngbehavior=hsa), which reads nf= devices differently. A CMRR deck gave 88.6 dB by hand and 79.1 dB under the tool until the same .spiceinit was used. Only figures from the tool's runs are quoted in the README.
- **Noise integral reads low on a coarse sweep.** At 20 points a decade the 0.5 to 150 Hz integral read up to 0.9% low, shrinking as 1/N. The noise deck sweeps 200 points a decade (about -0.1%).
- **Noise shares by block.** ngspice has no wildcard over vector names, so the deck writes every device's noise to a file and a post script (fantrace.noiseshares) sums it by block. The script fails if the sources do not add up to the total within 2%.
