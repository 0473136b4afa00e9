module phase_detector (
    input  logic step,
    input  logic reference,
    input  logic feedback,
    input  logic hold_ref,
    input  logic hold_fb,
    output logic up,
    output logic dn,
    output int   overlap_errors
);

    import pll_params::*;

    logic reference_last = 1'b0;
    logic feedback_last = 1'b0;
    int   overlap = 0;
    int   reset_steps;
    int   delay_steps;
    int   up_delay = -1;
    int   dn_delay = -1;
    logic reference_held;
    logic feedback_held;

    initial begin
        up = 1'b0;
        dn = 1'b0;
        overlap_errors = 0;
    end

    always @(step) begin
        reset_steps = $rtoi(pfd_reset_s / STEP_S + 0.5);
        delay_steps = $rtoi(pfd_delay_s / STEP_S + 0.5);

        // each hold gates its input low, and the flip-flops keep their state while it is held
        reference_held = reference && !hold_ref;
        feedback_held = feedback && !hold_fb;

        // flip-flops clocked by the edges, after their clock-to-output delay
        if (reference_held && !reference_last)
            up_delay = delay_steps;
        if (feedback_held && !feedback_last)
            dn_delay = delay_steps;
        reference_last = reference_held;
        feedback_last = feedback_held;
        if (up_delay == 0)
            up = 1'b1;
        if (dn_delay == 0)
            dn = 1'b1;
        if (up_delay >= 0)
            up_delay--;
        if (dn_delay >= 0)
            dn_delay--;

        // reset through the delay once both are high
        if (up && dn) begin
            overlap++;
            if (overlap >= reset_steps) begin
                up = 1'b0;
                dn = 1'b0;
            end
        end else begin
            overlap = 0;
        end

        // assertion: both high no longer than the reset delay and two steps
        if (overlap > reset_steps + 2) begin
            overlap_errors++;
            $display("assertion failed: up and dn both high for %0d steps", overlap);
        end
    end

endmodule
