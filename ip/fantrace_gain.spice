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
XR3B1 OUT1 r3b_1 VSS sky130_fd_pr__res_high_po_5p73 l=220 ; 12.5 kOhm, widest variant for CMRR matching
XR3B2 r3b_1 r3b_2 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3B3 r3b_2 r3b_3 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3B4 r3b_3 PA VSS sky130_fd_pr__res_high_po_5p73 l=220

XR4B1 PA r4b_1 VSS sky130_fd_pr__res_high_po_5p73 l=220 ; same unit, exact ratio
XR4B2 r4b_1 r4b_2 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B3 r4b_2 r4b_3 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B4 r4b_3 r4b_4 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B5 r4b_4 r4b_5 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B6 r4b_5 r4b_6 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B7 r4b_6 r4b_7 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4B8 r4b_7 REF VSS sky130_fd_pr__res_high_po_5p73 l=220

XR3A1 OUT2 r3a_1 VSS sky130_fd_pr__res_high_po_5p73 l=220 ; same unit, exact ratio
XR3A2 r3a_1 r3a_2 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3A3 r3a_2 r3a_3 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR3A4 r3a_3 NA VSS sky130_fd_pr__res_high_po_5p73 l=220

XR4A1 NA r4a_1 VSS sky130_fd_pr__res_high_po_5p73 l=220 ; same unit, exact ratio
XR4A2 r4a_1 r4a_2 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A3 r4a_2 r4a_3 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A4 r4a_3 r4a_4 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A5 r4a_4 r4a_5 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A6 r4a_5 r4a_6 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A7 r4a_6 r4a_7 VSS sky130_fd_pr__res_high_po_5p73 l=220
XR4A8 r4a_7 OUT VSS sky130_fd_pr__res_high_po_5p73 l=220

.ends fantrace_gain
