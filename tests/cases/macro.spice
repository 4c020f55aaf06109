* Ports of the macro with lead-off detection
.subckt fantrace_opamp VDD VSS INP INN OUT VBP VBN VCN VBT T6 T5 T4 T3 T2 T1 T0 EN ENB
.ends fantrace_opamp

.subckt fantrace VDD VSS INP INN REF OUT TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ EN LOEN LOFFP LOFFN
XA1 VDD VSS INP fb1 out1 vbp vbn vcn vbt TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN enb fantrace_opamp
.ends fantrace
