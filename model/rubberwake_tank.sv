// Tank model for testbenches

`timescale 1ns / 1ps

module rubberwake_tank #(
    parameter real FREQUENCY = 125.0e3,
    parameter real TAU_NS = 50_930.0,
    parameter real VCM = 0.3,
    parameter real STEP_NS = 100.0
) (
    input  real amplitude,
    output real lcp,
    output real lcn
);

    localparam real PI = 3.14159265358979;

    // The envelope of a tank driven at resonance settles as one pole of tau = 2Q / omega
    real envelope = 0.0;
    real phase = 0.0;

    initial begin
        lcn = VCM;
        lcp = VCM;
    end

    always begin
        #(STEP_NS);
        envelope = amplitude + (envelope - amplitude) * $exp(-STEP_NS / TAU_NS);
        phase = phase + 2.0 * PI * FREQUENCY * STEP_NS * 1.0e-9;
        if (phase >= 2.0 * PI)
            phase = phase - 2.0 * PI;
        lcn = VCM;
        lcp = VCM + envelope * $sin(phase);
    end

endmodule
