`include "constants.vams"
`include "disciplines.vams"

module fantrace(VDD, VSS, INP, INN, REF, OUT, TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, EN,
                LOEN, LOFFP, LOFFN);
    inout VDD, VSS, INP, INN, REF, OUT;
    input TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, EN, LOEN;
    output LOFFP, LOFFN;
    electrical VDD, VSS, INP, INN, REF, OUT;
    electrical TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, EN, LOEN, LOFFP, LOFFN;
    electrical noise_in, gain_a, gain_b, supply_a, supply_b, enable_a, enable_b;

    // DIFFERENTIAL GAIN
    parameter real gain = 10.0;
    parameter real gain_pole1 = 1e6 from (0:inf);              // Hz
    parameter real gain_pole2 = 3e6 from (0:inf);              // Hz

    // SUPPLY TO OUTPUT
    parameter real supply_gain = 1e-3;                         // V/V at DC
    parameter real supply_zero1 = 20.0 from [-inf:inf] exclude 0; // Hz, negative in the right half-plane
    parameter real supply_zero2 = 1e5 from [-inf:inf] exclude 0;  // Hz
    parameter real supply_pole1 = 1e6 from (0:inf);            // Hz
    parameter real supply_pole2 = 3e6 from (0:inf);            // Hz
    parameter real supply_nominal = 1.8;                       // V

    // INPUT OFFSET AGAINST TRIM CODE
    parameter real offset_mid = 0.0;                           // V at mid-code and tref
    parameter real offset_drift = 0.0;                         // V/C
    parameter real offset_bow = 0.0;                           // V/C^2
    parameter real weight0 = 47e-6;                            // V, one bit's offset step
    parameter real weight1 = 94e-6;
    parameter real weight2 = 188e-6;
    parameter real weight3 = 375e-6;
    parameter real weight4 = 750e-6;
    parameter real weight5 = 1.5e-3;
    parameter real weight6 = 3e-3;
    parameter real step_tc = 0.0;                              // 1/C
    parameter real step_bow = 0.0;                             // 1/C^2
    parameter real tref = 27.0;                                // C

    // INPUT NOISE
    parameter real noise_white = 50e-9 from [0:inf);           // V/rtHz
    parameter real noise_flicker = 0.0 from [0:inf);           // V^2 Hz^(exponent - 1)
    parameter real noise_exponent = 1.0 from (0:3);            // density kf/f^exponent

    // SUPPLY CURRENT
    parameter real supply_current = 126e-6;                    // A, running
    parameter real supply_leakage = 1e-9;                      // A, powered down

    // POWER-DOWN
    parameter real enable_logic_width = 0.01 from (0:inf);     // V, EN's input transition
    parameter real enable_pole1 = 30e3 from (0:inf);           // Hz
    parameter real enable_pole2 = 30e3 from (0:inf);           // Hz
    parameter real enable_threshold = 0.5 from (0:1);          // of the state's swing
    parameter real enable_width = 0.063 from (0:inf);          // of the state's swing
    parameter real off_resistance = 425e3 from (0:inf);        // Ohm, OUT to REF while off
    parameter real output_resistance = 1.0 from (0:inf);       // Ohm

    // LEAD-OFF DETECTION
    parameter real leadoff_current = 5e-9 from [0:inf);        // A, each input, into the electrode
    parameter real leadoff_saturation = 0.1 from (0:inf);      // V, roll-off below VDD
    parameter real leadoff_threshold = 0.75 from (0:1);        // of VDD, rising
    parameter real flag_width = 5e-3 from (0:inf);             // V, the flag's input transition
    parameter real flag_resistance = 1e3 from (0:inf);         // Ohm

    real threshold, code_sum, dt, vos;
    real enable_level, enable_low, enable_high, enable;
    real leadoff, trip;

    analog begin
        // TRIM CODE
        // Static pins, read against half the supply.
        threshold = 0.5 * V(VDD, VSS);
        code_sum = 0.0;
        if (V(TRIM0, VSS) > threshold) code_sum = code_sum + weight0;
        if (V(TRIM1, VSS) > threshold) code_sum = code_sum + weight1;
        if (V(TRIM2, VSS) > threshold) code_sum = code_sum + weight2;
        if (V(TRIM3, VSS) > threshold) code_sum = code_sum + weight3;
        if (V(TRIM4, VSS) > threshold) code_sum = code_sum + weight4;
        if (V(TRIM5, VSS) > threshold) code_sum = code_sum + weight5;
        if (V(TRIM6, VSS) > threshold) code_sum = code_sum + weight6;

        // OFFSET
        // Signed as the output reads it with the inputs shorted, (OUT - REF) / gain.
        dt = $temperature - `P_CELSIUS0 - tref;
        vos = offset_mid + offset_drift * dt + offset_bow * dt * dt
            + (code_sum - weight6) * (1.0 + step_tc * dt + step_bow * dt * dt);

        // INPUT NOISE
        // A 1 Ohm branch turns the noise currents into an input voltage of the same density.
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise(noise_white * noise_white, "white");
        I(noise_in) <+ flicker_noise(noise_flicker, noise_exponent, "flicker");

        // A(s) = gain / ((1 + s/p1)(1 + s/p2))
        I(gain_a) <+ V(gain_a) - gain * (V(INP, INN) + V(noise_in) + vos);
        I(gain_a) <+ ddt(V(gain_a)) / (`M_TWO_PI * gain_pole1);
        I(gain_b) <+ V(gain_b) - V(gain_a);
        I(gain_b) <+ ddt(V(gain_b)) / (`M_TWO_PI * gain_pole2);

        // H(s) = h0 (1 + s/z1)(1 + s/z2) / ((1 + s/p3)(1 + s/p4))
        I(supply_a) <+ V(supply_a) - supply_gain * (V(VDD, VSS) - supply_nominal)
            - supply_gain * ddt(V(VDD, VSS)) / (`M_TWO_PI * supply_zero1);
        I(supply_a) <+ ddt(V(supply_a)) / (`M_TWO_PI * supply_pole1);
        I(supply_b) <+ V(supply_b) - V(supply_a) - ddt(V(supply_a)) / (`M_TWO_PI * supply_zero2);
        I(supply_b) <+ ddt(V(supply_b)) / (`M_TWO_PI * supply_pole2);

        // ENABLE STATE
        // EN's logic level, read against half the supply, through two poles.
        enable_level = 0.5 * (1.0 + tanh((V(EN, VSS) - threshold) / enable_logic_width));
        I(enable_a) <+ V(enable_a) - enable_level;
        I(enable_a) <+ ddt(V(enable_a)) / (`M_TWO_PI * enable_pole1);
        I(enable_b) <+ V(enable_b) - V(enable_a);
        I(enable_b) <+ ddt(V(enable_b)) / (`M_TWO_PI * enable_pole2);

        // ENABLE FACTOR
        // The tanh is scaled to be exactly 0 and 1 at the ends of the state, so the running
        // gain and the leakage come out as fitted.
        enable_low = tanh(-enable_threshold / enable_width);
        enable_high = tanh((1.0 - enable_threshold) / enable_width);
        enable = (tanh((V(enable_b) - enable_threshold) / enable_width) - enable_low)
            / (enable_high - enable_low);

        // OUTPUT
        // Drive and target both scale with the enable factor, so OUT is pulled to VSS while the
        // factor rises, as the macro's outputs are while its bias starts. Powered down, the
        // network holds OUT at REF.
        I(OUT, VSS) <+ enable * (V(OUT, VSS) - enable * (V(REF, VSS) + V(gain_b) + V(supply_b)))
            / output_resistance;
        I(OUT, REF) <+ (1.0 - enable) * V(OUT, REF) / off_resistance;

        // SUPPLY
        I(VDD, VSS) <+ enable * supply_current + supply_leakage;

        // LEAD-OFF ENABLE
        // LOEN is read against half the supply, as EN is, and acts only while the macro runs.
        leadoff = enable * 0.5 * (1.0 + tanh((V(LOEN, VSS) - threshold) / enable_logic_width));

        // LEAD-OFF SOURCES
        // Each source runs out of headroom as its input nears VDD.
        I(VDD, INP) <+ leadoff * leadoff_current * tanh(V(VDD, INP) / leadoff_saturation);
        I(VDD, INN) <+ leadoff * leadoff_current * tanh(V(VDD, INN) / leadoff_saturation);

        // LEAD-OFF FLAGS
        // One threshold, no hysteresis.
        trip = leadoff_threshold * V(VDD, VSS);
        I(LOFFP, VSS) <+ (V(LOFFP, VSS) - leadoff * V(VDD, VSS)
            * 0.5 * (1.0 + tanh((V(INP, VSS) - trip) / flag_width))) / flag_resistance;
        I(LOFFN, VSS) <+ (V(LOFFN, VSS) - leadoff * V(VDD, VSS)
            * 0.5 * (1.0 + tanh((V(INN, VSS) - trip) / flag_width))) / flag_resistance;
    end
endmodule
