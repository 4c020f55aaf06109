.subckt fantrace VDD VSS INP INN REF OUT TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN LOEN LOFFP LOFFN

* INPUT STAGE
XA1 VDD VSS INP fb1 out1 vbp vbn vcn vbt TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN enb fantrace_opamp
XA2 VDD VSS INN fb2 out2 vbp vbn vcn vbt VDD VSS VSS VSS VSS VSS VSS EN enb fantrace_opamp ; mid-code 64

* DIFFERENCE STAGE
XA3 VDD VSS pa na OUT vbp vbn vcn vbt VDD VSS VSS VSS VSS VSS VSS EN enb fantrace_opamp ; mid-code 64
XGAIN out1 out2 fb1 fb2 pa na REF OUT VSS fantrace_gain

* BIAS
XBIAS VDD VSS vbp vbn vcn vbt EN enb fantrace_bias

* LEAD-OFF DETECTION
XLEADOFF VDD VSS INP INN LOFFP LOFFN vbp EN LOEN fantrace_leadoff

.ends fantrace
