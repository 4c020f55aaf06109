.include fantrace_trimdac.spice

* INP non-inverting, INN inverting (gate of M1), as a DC sweep shows
.subckt fantrace_opamp VDD VSS INP INN OUT VBP VBN VCN VBT T6 T5 T4 T3 T2 T1 T0 EN ENB

* TAIL
XM7 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 10 uA, four reference fingers

* INPUT PAIR
* Each side is four repeated instances so that mismatch is drawn per instance. Wells on TAIL.
XM1a X1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=1.6 nf=10 ad=29.0 as=29.0 pd=200.58 ps=200.58 ; offset and flicker, near weak inversion
XM1b X1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=1.6 nf=10 ad=29.0 as=29.0 pd=200.58 ps=200.58
XM1c X1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=1.6 nf=10 ad=29.0 as=29.0 pd=200.58 ps=200.58
XM1d X1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=1.6 nf=10 ad=29.0 as=29.0 pd=200.58 ps=200.58
XM2a X2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=1.6 nf=10 ad=29.0 as=29.0 pd=200.58 ps=200.58
XM2b X2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=1.6 nf=10 ad=29.0 as=29.0 pd=200.58 ps=200.58
XM2c X2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=1.6 nf=10 ad=29.0 as=29.0 pd=200.58 ps=200.58
XM2d X2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=1.6 nf=10 ad=29.0 as=29.0 pd=200.58 ps=200.58

* FOLDING SINKS
* Three stacked units a side mirror M14, so each sink carries three times the replica current.
* The kit's models stop at L=20, so each unit is two L=20 devices in series.
XM10a X1 GS S10a VSS sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; stacked to L=40 for flicker, low gm for offset
XM10a_low S10a GS VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM10b X1 GS S10b VSS sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM10b_low S10b GS VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM10c X1 GS S10c VSS sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM10c_low S10c GS VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM11a X2 GS S11a VSS sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM11a_low S11a GS VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM11b X2 GS S11b VSS sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM11b_low S11b GS VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM11c X2 GS S11c VSS sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM11c_low S11c GS VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58

* CASCODES
XM3 Y1 VCN X1 VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; Vt mismatch of M3/M4 sets the CMRR at ff_hot, so wide; L = 1 for the gain margin
XM4 Y2 VCN X2 VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58

* MIRROR
XM5 Y1 Y1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; low gm for offset, Vsd,sat under Vsg of M8
XM6 Y2 Y1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58

* OUTPUT STAGE
XM8 OUT Y2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; moderate inversion, low Vsd,sat
XM9 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 20 uA, eight reference units

* COMPENSATION
* Cc returns to X2, the source of M4, and never to the driver gate.
* The kit's MIM generator stops at 30 um a side, so Cc is nine repeated units.
XCc1 OUT X2 sky130_fd_pr__cap_mim_m3_1 w=26.67 l=26.67 ; 12.8 pF in all, crossover a third of the input pole
XCc2 OUT X2 sky130_fd_pr__cap_mim_m3_1 w=26.67 l=26.67
XCc3 OUT X2 sky130_fd_pr__cap_mim_m3_1 w=26.67 l=26.67
XCc4 OUT X2 sky130_fd_pr__cap_mim_m3_1 w=26.67 l=26.67
XCc5 OUT X2 sky130_fd_pr__cap_mim_m3_1 w=26.67 l=26.67
XCc6 OUT X2 sky130_fd_pr__cap_mim_m3_1 w=26.67 l=26.67
XCc7 OUT X2 sky130_fd_pr__cap_mim_m3_1 w=26.67 l=26.67
XCc8 OUT X2 sky130_fd_pr__cap_mim_m3_1 w=26.67 l=26.67
XCc9 OUT X2 sky130_fd_pr__cap_mim_m3_1 w=26.67 l=26.67

* TRACKING BIAS
* M12 replicates one tail finger and M13 follows the plus input, so the sinks track a starved tail.
XM12 S12 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one tail finger, 2.5 uA
XM13 GS INP S12 S12 sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=5 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; Vsg a little above the pair's
XM14 GS GS S14 VSS sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; one sink unit
XM14_low S14 GS VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58

* POWER-DOWN
* With EN low the driver is held off, so OUT floats and the gain network rests at REF.
Xpark_y2 Y2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, its leakage lands on the gain node
Xpark_gs GS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sinks start from off on every wake

* TRIM DAC
Xdac VDD VSS X1 X2 VBT T6 T5 T4 T3 T2 T1 T0 fantrace_trimdac

.ends fantrace_opamp
