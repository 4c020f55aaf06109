// Port-only view of the fantrace hard macro for the chip's digital top.
module fantrace (
`ifdef USE_POWER_PINS
    VDD,
    VSS,
`endif
    INP,
    INN,
    REF,
    OUT,
    TRIM6,
    TRIM5,
    TRIM4,
    TRIM3,
    TRIM2,
    TRIM1,
    TRIM0,
    EN,
    LOEN,
    LOFFP,
    LOFFN
);

// SUPPLIES
`ifdef USE_POWER_PINS
    inout VDD;
    inout VSS;
`endif

// AMPLIFIER
    input  INP;    // analog, electrode
    input  INN;    // analog, electrode
    input  REF;    // analog, from a buffer
    output OUT;    // analog

// TRIM CODE AND POWER-DOWN
    input  TRIM6;
    input  TRIM5;
    input  TRIM4;
    input  TRIM3;
    input  TRIM2;
    input  TRIM1;
    input  TRIM0;
    input  EN;

// LEAD-OFF DETECTION
    input  LOEN;
    output LOFFP;
    output LOFFN;

endmodule
