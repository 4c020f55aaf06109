// LOEN left out.
module fantrace (
`ifdef USE_POWER_PINS
    VDD, VSS,
`endif
    INP, INN, REF, OUT,
    TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0,
    EN, LOFFP, LOFFN
);
`ifdef USE_POWER_PINS
    inout VDD, VSS;
`endif
    input wire INP, INN, REF;
    output wire OUT;  /* analog */
    input TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
    input EN;
    output LOFFP, LOFFN;
endmodule
