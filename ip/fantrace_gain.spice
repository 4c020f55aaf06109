.subckt fantrace_gain OUT1 OUT2 FB1 FB2 PA NA REF OUT VSS

* FIRST STAGE
XR1A1 OUT1 r1a_1 VSS sky130_fd_pr__res_high_po_1p41 l=53 ; 12.5 kOhm keeps the input-capacitance pole high
XR1A2 r1a_1 r1a_2 VSS sky130_fd_pr__res_high_po_1p41 l=53
XR1A3 r1a_2 r1a_3 VSS sky130_fd_pr__res_high_po_1p41 l=53
XR1A4 r1a_3 FB1 VSS sky130_fd_pr__res_high_po_1p41 l=53

XRG1 FB1 rg_1 VSS sky130_fd_pr__res_high_po_1p41 l=53 ; same unit, exact ratio
XRG2 rg_1 FB2 VSS sky130_fd_pr__res_high_po_1p41 l=53

XR1B1 FB2 r1b_1 VSS sky130_fd_pr__res_high_po_1p41 l=53 ; same unit, exact ratio
XR1B2 r1b_1 r1b_2 VSS sky130_fd_pr__res_high_po_1p41 l=53
XR1B3 r1b_2 r1b_3 VSS sky130_fd_pr__res_high_po_1p41 l=53
XR1B4 r1b_3 OUT2 VSS sky130_fd_pr__res_high_po_1p41 l=53

* DIFFERENCE STAGE
* Each leg is two parallel strings of the 12.5 kOhm unit: four times the area of one string, half the bridge sigma.
XR3B_P1 OUT1 r3b_p_1 VSS sky130_fd_pr__res_high_po_5p73 l=220 ; 12.5 kOhm, widest variant for CMRR matching
XR3B_P2 r3b_p_1 r3b_p_2 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3B_P3 r3b_p_2 r3b_p_3 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3B_P4 r3b_p_3 r3b_p_4 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3B_P5 r3b_p_4 r3b_p_5 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3B_P6 r3b_p_5 r3b_p_6 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3B_P7 r3b_p_6 r3b_p_7 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3B_P8 r3b_p_7 PA VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3B_Q1 OUT1 r3b_q_1 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3B_Q2 r3b_q_1 r3b_q_2 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3B_Q3 r3b_q_2 r3b_q_3 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3B_Q4 r3b_q_3 r3b_q_4 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3B_Q5 r3b_q_4 r3b_q_5 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3B_Q6 r3b_q_5 r3b_q_6 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3B_Q7 r3b_q_6 r3b_q_7 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3B_Q8 r3b_q_7 PA VSS sky130_fd_pr__res_high_po_5p73 l=220

XR4B_P1 PA r4b_p_1 VSS sky130_fd_pr__res_high_po_5p73 l=220 ; same unit, exact ratio
XR4B_P2 r4b_p_1 r4b_p_2 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_P3 r4b_p_2 r4b_p_3 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_P4 r4b_p_3 r4b_p_4 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_P5 r4b_p_4 r4b_p_5 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_P6 r4b_p_5 r4b_p_6 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_P7 r4b_p_6 r4b_p_7 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_P8 r4b_p_7 r4b_p_8 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_P9 r4b_p_8 r4b_p_9 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_P10 r4b_p_9 r4b_p_10 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_P11 r4b_p_10 r4b_p_11 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_P12 r4b_p_11 r4b_p_12 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_P13 r4b_p_12 r4b_p_13 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_P14 r4b_p_13 r4b_p_14 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_P15 r4b_p_14 r4b_p_15 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_P16 r4b_p_15 REF VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_Q1 PA r4b_q_1 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_Q2 r4b_q_1 r4b_q_2 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_Q3 r4b_q_2 r4b_q_3 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_Q4 r4b_q_3 r4b_q_4 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_Q5 r4b_q_4 r4b_q_5 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_Q6 r4b_q_5 r4b_q_6 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_Q7 r4b_q_6 r4b_q_7 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_Q8 r4b_q_7 r4b_q_8 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_Q9 r4b_q_8 r4b_q_9 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_Q10 r4b_q_9 r4b_q_10 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_Q11 r4b_q_10 r4b_q_11 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_Q12 r4b_q_11 r4b_q_12 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_Q13 r4b_q_12 r4b_q_13 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_Q14 r4b_q_13 r4b_q_14 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_Q15 r4b_q_14 r4b_q_15 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B_Q16 r4b_q_15 REF VSS sky130_fd_pr__res_high_po_5p73 l=220

XR3A_P1 OUT2 r3a_p_1 VSS sky130_fd_pr__res_high_po_5p73 l=220 ; same unit, exact ratio
XR3A_P2 r3a_p_1 r3a_p_2 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3A_P3 r3a_p_2 r3a_p_3 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3A_P4 r3a_p_3 r3a_p_4 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3A_P5 r3a_p_4 r3a_p_5 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3A_P6 r3a_p_5 r3a_p_6 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3A_P7 r3a_p_6 r3a_p_7 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3A_P8 r3a_p_7 NA VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3A_Q1 OUT2 r3a_q_1 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3A_Q2 r3a_q_1 r3a_q_2 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3A_Q3 r3a_q_2 r3a_q_3 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3A_Q4 r3a_q_3 r3a_q_4 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3A_Q5 r3a_q_4 r3a_q_5 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3A_Q6 r3a_q_5 r3a_q_6 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3A_Q7 r3a_q_6 r3a_q_7 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3A_Q8 r3a_q_7 NA VSS sky130_fd_pr__res_high_po_5p73 l=220

XR4A_P1 NA r4a_p_1 VSS sky130_fd_pr__res_high_po_5p73 l=220 ; same unit, exact ratio
XR4A_P2 r4a_p_1 r4a_p_2 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_P3 r4a_p_2 r4a_p_3 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_P4 r4a_p_3 r4a_p_4 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_P5 r4a_p_4 r4a_p_5 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_P6 r4a_p_5 r4a_p_6 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_P7 r4a_p_6 r4a_p_7 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_P8 r4a_p_7 r4a_p_8 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_P9 r4a_p_8 r4a_p_9 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_P10 r4a_p_9 r4a_p_10 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_P11 r4a_p_10 r4a_p_11 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_P12 r4a_p_11 r4a_p_12 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_P13 r4a_p_12 r4a_p_13 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_P14 r4a_p_13 r4a_p_14 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_P15 r4a_p_14 r4a_p_15 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_P16 r4a_p_15 OUT VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_Q1 NA r4a_q_1 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_Q2 r4a_q_1 r4a_q_2 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_Q3 r4a_q_2 r4a_q_3 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_Q4 r4a_q_3 r4a_q_4 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_Q5 r4a_q_4 r4a_q_5 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_Q6 r4a_q_5 r4a_q_6 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_Q7 r4a_q_6 r4a_q_7 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_Q8 r4a_q_7 r4a_q_8 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_Q9 r4a_q_8 r4a_q_9 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_Q10 r4a_q_9 r4a_q_10 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_Q11 r4a_q_10 r4a_q_11 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_Q12 r4a_q_11 r4a_q_12 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_Q13 r4a_q_12 r4a_q_13 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_Q14 r4a_q_13 r4a_q_14 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_Q15 r4a_q_14 r4a_q_15 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A_Q16 r4a_q_15 OUT VSS sky130_fd_pr__res_high_po_5p73 l=220

.ends fantrace_gain
