module loop_filter (
    input  logic step,
    input  logic preload,
    input  real  preload_volts,
    input  real  i_ctrl,
    input  real  i_mid,
    output real  vctrl,
    output real  vmid
);

    import pll_params::*;

    real i_r1;

    initial begin
        vctrl = 0.0;
        vmid = 0.0;
    end

    always @(step) begin
        if (preload) begin
            vctrl = preload_volts;
            vmid = preload_volts;
        end else begin
            i_r1 = (vctrl - vmid) / r1_ohm;
            vctrl = vctrl + (i_ctrl - i_r1) * STEP_S / c2_farad;
            vmid = vmid + (i_mid + i_r1) * STEP_S / c1_farad;
        end
    end

endmodule
