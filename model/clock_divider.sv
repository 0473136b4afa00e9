module clock_divider #(
    parameter int RATIO = 8
) (
    input  logic step,
    input  logic clock,
    input  logic freeze,
    input  real  delay_s,
    input  real  jitter_s,
    input  int   seed,
    output logic divided
);

    import pll_params::*;

    logic       clock_last = 1'b0;
    int         edges = 0;
    int         pending = -1;
    logic [31:0] state = 32'h0;
    real        spread;

    initial divided = 1'b0;

    // each output edge is delayed by the flip-flop delay plus a uniform draw of 0 to 2 jitter_s
    always @(step) begin
        if (state == 32'h0)
            state = seed == 0 ? 32'h1 : seed;
        if (clock && !clock_last) begin
            edges++;
            if (edges == RATIO / 2) begin
                edges = 0;
                state = state ^ (state << 13);
                state = state ^ (state >> 17);
                state = state ^ (state << 5);
                spread = jitter_s * 2.0 * real'(state[23:0]) / 16777216.0;
                pending = $rtoi((delay_s + spread) / STEP_S + 0.5);
            end
        end
        clock_last = clock;
        if (pending == 0 && !freeze)
            divided <= !divided;
        if (pending >= 0)
            pending--;
    end

endmodule
