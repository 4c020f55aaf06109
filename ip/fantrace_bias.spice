.subckt fantrace_bias VDD VSS VBP VBN VCN VBT EN ENB

* CORE
Xmirror_diode VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ I_B reference for VBP
Xmirror_out ngate VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with the diode

* n-channel pair with K = 8
Xcore_diode_1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of the pair
Xcore_diode_2 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcore_wide_1 VBP ngate degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight for each diode unit
Xcore_wide_2 VBP ngate degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcore_wide_3 VBP ngate degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcore_wide_4 VBP ngate degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcore_wide_5 VBP ngate degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcore_wide_6 VBP ngate degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcore_wide_7 VBP ngate degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcore_wide_8 VBP ngate degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcore_wide_9 VBP ngate degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcore_wide_10 VBP ngate degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcore_wide_11 VBP ngate degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcore_wide_12 VBP ngate degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcore_wide_13 VBP ngate degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcore_wide_14 VBP ngate degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcore_wide_15 VBP ngate degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcore_wide_16 VBP ngate degen VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 29 kOhm sets I_B = 2.5 uA at tt
Xdegen_1 degen degen_1 VSS sky130_fd_pr__res_high_po_1p41 l=41 $ 9.7 kOhm unit
Xdegen_2 degen_1 degen_2 VSS sky130_fd_pr__res_high_po_1p41 l=41
Xdegen_3 degen_2 VSS VSS sky130_fd_pr__res_high_po_1p41 l=41

* START-UP
* Xkick_pull holds kick high while VCN is low, so Xstart pulls VBP down until the core
* runs. Once VCN is up, Xkick_sense holds kick at VSS against what Xkick_pull still passes
* (16 nA at tt, 0.19 uA at ff_hot, where VCN sits lowest against VDD), or Xstart would
* feed VBP from VDD and spoil the supply rejection.
* Xvbt_precharge lifts VBT while kick is high, because I_T alone takes over 20 us to
* charge the DAC gates.
Xstart VBP kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, 4 uA peak at tt
Xkick_pull kick VCN kick_supply VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, since it still conducts once running
Xkick_sense kick ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks far more than Xkick_pull passes
Xvbt_precharge VDD kick VBT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few uA while kick is high

* VBN
Xvbn_source VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ I_B
Xvbn_ref VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference device of VBN

* VCN
Xvcn_source VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ I_B
Xvcn_ref VCN VCN cascode VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ scaled with M3/M4, so the folding nodes sit near the string's voltage

* The six cascode gates of the three op amps load VCN with about 4 pF and couple their
* folding nodes into it; without a bypass the shared line rings at 3.8 MHz at ff_hot.
* Two MOS capacitors, inverted at every corner, hold it.
Xvcn_bypass_1 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 pF each
Xvcn_bypass_2 VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* I_B and the CTAT share both flow in this string, so the cascode source moves less over
* temperature than with the PTAT current alone. Nine units hold the folding nodes low
* (0.25 V at ss_cold to 0.35 V at ff_hot), which leaves the input pair 0.36 V of Vsd at
* ff_hot: there its output conductance, which the cascodes' mismatch turns into a
* common-mode error, falls steeply with Vsd. The sinks keep about 30 mV above saturation.
Xcascode_1 cascode cascode_1 VSS sky130_fd_pr__res_high_po_1p41 l=41 $ 87.8 kOhm in all
Xcascode_2 cascode_1 cascode_2 VSS sky130_fd_pr__res_high_po_1p41 l=41
Xcascode_3 cascode_2 cascode_3 VSS sky130_fd_pr__res_high_po_1p41 l=41
Xcascode_4 cascode_3 cascode_4 VSS sky130_fd_pr__res_high_po_1p41 l=41
Xcascode_5 cascode_4 cascode_5 VSS sky130_fd_pr__res_high_po_1p41 l=41
Xcascode_6 cascode_5 cascode_6 VSS sky130_fd_pr__res_high_po_1p41 l=41
Xcascode_7 cascode_6 cascode_7 VSS sky130_fd_pr__res_high_po_1p41 l=41
Xcascode_8 cascode_7 cascode_8 VSS sky130_fd_pr__res_high_po_1p41 l=41
Xcascode_9 cascode_8 VSS VSS sky130_fd_pr__res_high_po_1p41 l=41

* CTAT SHARE
Xctat_feed ctat_drain VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.7 uA
Xctat_sense ctat_drain ctat_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its Vgs lands on the string
Xctat_follow ctat_mirror ctat_drain ctat_gate VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for headroom at ss_cold
Xctat_1 ctat_gate ctat_1 VSS sky130_fd_pr__res_high_po_0p35 l=41 $ 470 kOhm in all
Xctat_2 ctat_1 ctat_2 VSS sky130_fd_pr__res_high_po_0p35 l=41
Xctat_3 ctat_2 ctat_3 VSS sky130_fd_pr__res_high_po_0p35 l=41
Xctat_4 ctat_3 ctat_4 VSS sky130_fd_pr__res_high_po_0p35 l=41
Xctat_5 ctat_4 ctat_5 VSS sky130_fd_pr__res_high_po_0p35 l=41
Xctat_6 ctat_5 ctat_6 VSS sky130_fd_pr__res_high_po_0p35 l=41
Xctat_7 ctat_6 ctat_7 VSS sky130_fd_pr__res_high_po_0p35 l=41
Xctat_8 ctat_7 ctat_8 VSS sky130_fd_pr__res_high_po_0p35 l=41
Xctat_9 ctat_8 ctat_9 VSS sky130_fd_pr__res_high_po_0p35 l=41
Xctat_10 ctat_9 ctat_10 VSS sky130_fd_pr__res_high_po_0p35 l=41
Xctat_11 ctat_10 VSS VSS sky130_fd_pr__res_high_po_0p35 l=41

* lvt mirror, since ctat_mirror must stay above ctat_gate at 1.62 V
Xctat_diode_1 ctat_mirror ctat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the mirror, 0.11 uA
Xctat_diode_2 ctat_mirror ctat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xctat_diode_3 ctat_mirror ctat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xctat_diode_4 ctat_mirror ctat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xctat_diode_5 ctat_mirror ctat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xctat_diode_6 ctat_mirror ctat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xctat_diode_7 ctat_mirror ctat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xctat_diode_8 ctat_mirror ctat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xctat_diode_9 ctat_mirror ctat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xctat_diode_10 ctat_mirror ctat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xctat_diode_11 ctat_mirror ctat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xctat_diode_12 ctat_mirror ctat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xctat_out VBT ctat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit to VBT
Xctat_cascode_1 cascode ctat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ six units to the cascode string
Xctat_cascode_2 cascode ctat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xctat_cascode_3 cascode ctat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xctat_cascode_4 cascode ctat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xctat_cascode_5 cascode ctat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xctat_cascode_6 cascode ctat_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBT
* I_T is about three quarters PTAT. The input pair's gm rises more slowly than its
* PTAT tail current, so this weighting keeps the DAC step flat from -20 to 85 C.
Xptat_out VBT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=8 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 0.29 uA PTAT share

* 48 DAC units in parallel at I_T = 0.4 uA
Xvbt_ref_1 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the DAC's unit
Xvbt_ref_2 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_3 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_4 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_5 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_6 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_7 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_8 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_9 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_10 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_11 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_12 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_13 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_14 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_15 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_16 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_17 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_18 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_19 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_20 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_21 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_22 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_23 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_24 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_25 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_26 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_27 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_28 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_29 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_30 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_31 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_32 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_33 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_34 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_35 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_36 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_37 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_38 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_39 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_40 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_41 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_42 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_43 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_44 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_45 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_46 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_47 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbt_ref_48 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN
* With EN low the four lines are parked off and the core rests at zero current.
* VCN at VSS turns Xkick_pull fully on, so its source is opened and kick is clamped,
* or the kick would fight the parks with tens of uA. VCN stays parked low, so the kick
* fires on the next rising EN as it does on a supply ramp.
Xen_invert_p ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen_invert_n ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, for leakage with EN low
Xkick_enable kick_supply ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkick_clamp kick ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpark_vbp VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpark_vbn VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpark_vcn VCN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpark_vbt VBT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the DAC gates, tens of pF
* With its feed off, the CTAT loop can hold a leakage-fed state with tenths of uA in
* its string. Grounding ctat_drain turns Xctat_follow off.
Xpark_ctat ctat_drain ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends fantrace_bias
