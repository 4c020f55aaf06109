.subckt fantrace_leadoff VDD VSS INP INN LOFFP LOFFN VBP EN LOEN

* ENABLE
* active = EN and LOEN, active_b its inverse; every path from VDD to VSS below opens with it
Xenable_nand_a active_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenable_nand_b active_b LOEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenable_nand_c active_b EN nand_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenable_nand_d nand_mid LOEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenable_invert_p active active_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenable_invert_n active active_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, for leakage while off

* REFERENCE CURRENT
* A long copy of the bias mirror gives I_B / 9.4 (268 nA at tt), a ratio that holds
* within 2% over the corners, so the sources follow I_B's own spread.
Xfeed feed VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xfeed_switch ngate active_b feed VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in the drain, so the feed's Vsg is untouched

* Six units set ngate, and each single unit sinks a sixth, 45 nA at tt
Xndiode_1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xndiode_2 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xndiode_3 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xndiode_4 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xndiode_5 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xndiode_6 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnsink pgate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Nine units take the 45 nA, so each source unit carries 5 nA (3.8 at ss_cold, 6.9 at ff_hot)
Xpdiode_1 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpdiode_2 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpdiode_3 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpdiode_4 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpdiode_5 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpdiode_6 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpdiode_7 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpdiode_8 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpdiode_9 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SOURCES
* 100 um2 each for flicker noise, since their noise current reaches the input through the electrode
Xsource_p INP pgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsource_n INN pgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* THRESHOLD DIVIDER
* 24 units of 200 kOhm, 0.38 uA at tt, tapped at 18/24 so the threshold tracks the supply.
* The switch opens the foot, so an idle string rests at VDD and the threshold falls from
* above on enable: no flag pulses while the comparators start.
Xdivider_1 VDD divider_23 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_2 divider_23 divider_22 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_3 divider_22 divider_21 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_4 divider_21 divider_20 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_5 divider_20 divider_19 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_6 divider_19 threshold VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_7 threshold divider_17 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_8 divider_17 divider_16 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_9 divider_16 divider_15 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_10 divider_15 divider_14 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_11 divider_14 divider_13 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_12 divider_13 divider_12 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_13 divider_12 divider_11 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_14 divider_11 divider_10 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_15 divider_10 divider_9 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_16 divider_9 divider_8 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_17 divider_8 divider_7 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_18 divider_7 divider_6 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_19 divider_6 divider_5 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_20 divider_5 divider_4 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_21 divider_4 divider_3 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_22 divider_3 divider_2 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_23 divider_2 divider_1 VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_24 divider_1 divider_foot VSS sky130_fd_pr__res_high_po_0p35 l=200
Xdivider_switch divider_foot active VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPARATOR ON INP
* n-channel pair, since the threshold leaves a p-channel tail no headroom at ss_cold.
* The cross-coupled loads are four times the diodes, for hysteresis that stays above 30 mV
* at ss_cold, so mains picked up on an open lead cannot chatter the flag.
Xcompare_p_in side_a_p INP tail_p VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcompare_p_ref side_b_p threshold tail_p VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcompare_p_tail tail_p ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one reference unit
Xcompare_p_diode_a side_a_p side_a_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcompare_p_diode_b side_b_p side_b_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcompare_p_cross_a side_a_p side_b_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcompare_p_cross_b side_b_p side_a_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Second stage: side_a stays high while the lead is on and at start-up, so the flag starts low.
Xcompare_p_gain lead_off_p side_a_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times a diode, so it outdrives its load
Xcompare_p_load lead_off_p ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbuffer_p_1p flag_b_p lead_off_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbuffer_p_1n flag_b_p lead_off_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbuffer_p_2p LOFFP flag_b_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbuffer_p_2n LOFFP flag_b_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* COMPARATOR ON INN
Xcompare_n_in side_a_n INN tail_n VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcompare_n_ref side_b_n threshold tail_n VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcompare_n_tail tail_n ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcompare_n_diode_a side_a_n side_a_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcompare_n_diode_b side_b_n side_b_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcompare_n_cross_a side_a_n side_b_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcompare_n_cross_b side_b_n side_a_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xcompare_n_gain lead_off_n side_a_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcompare_n_load lead_off_n ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbuffer_n_1p flag_b_n lead_off_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbuffer_n_1n flag_b_n lead_off_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbuffer_n_2p LOFFN flag_b_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbuffer_n_2n LOFFN flag_b_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIAS PRESENT
* With the block enabled but the bias not yet started (the supply ramp, or the first
* microseconds after EN rises) the second stages have no load current, and their drain
* junctions pull lead_off up with VDD. hold is set high while the block is off and keeps
* both flags low until the reference mirror runs and releases it. Nothing else drives it,
* so through a supply ramp it follows LOEN and VDD up by coupling, which holds the flags too.
Xhold_set hold active VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhold_release hold ngate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ no current once hold is down

* PARKING WHILE OFF
* The mirrors' gates and side_a go to their rails, so the sources, the comparators and the
* second stages leak only, and lead_off is held low, which holds both flags low.
Xpark_ngate ngate active_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpark_pgate pgate active VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpark_side_p side_a_p active VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpark_side_n side_a_n active VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpark_flag_p lead_off_p hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpark_flag_n lead_off_n hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends fantrace_leadoff
