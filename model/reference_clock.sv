module reference_clock (
    input  logic step,
    input  real  frequency_hz,
    input  logic run,
    output logic clock
);

    import pll_params::*;

    real phase = 0.0;

    // with run low the clock stops at its next falling edge and stays low
    always @(step) begin
        if (run || phase < 0.5) begin
            phase = phase + frequency_hz * STEP_S;
            if (phase >= 1.0)
                phase = phase - 1.0;
        end
        clock <= phase < 0.5;
    end

endmodule
