module ring_oscillator (
    input  logic       step,
    input  real        vreg,
    input  logic [2:0] band,
    output logic       clock,
    output real        frequency_hz
);

    import pll_params::*;

    real phase = 0.0;

    initial begin
        clock = 1'b0;
        frequency_hz = 0.0;
    end

    always @(step) begin
        frequency_hz = ring_frequency(int'(band), vreg);
        phase = phase + frequency_hz * STEP_S;
        if (phase >= 1.0)
            phase = phase - 1.0;
        clock <= phase < 0.5;
    end

endmodule
