module reference_clock (
    input  logic step,
    input  real  frequency_hz,
    output logic clock
);

    import pll_params::*;

    real phase = 0.0;

    always @(step) begin
        phase = phase + frequency_hz * STEP_S;
        if (phase >= 1.0)
            phase = phase - 1.0;
        clock <= phase < 0.5;
    end

endmodule
