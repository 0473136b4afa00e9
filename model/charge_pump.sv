module charge_pump (
    input  logic       enable,
    input  logic       up,
    input  logic       dn,
    input  logic [2:0] trim,
    input  logic       preset,
    input  logic       cal,
    input  logic [1:0] sel,
    input  real        vctrl,
    input  real        vmid,
    output real        i_ctrl,
    output real        i_mid
);

    import pll_params::*;

    real up_amps;
    real dn_amps;
    real tap;

    // the up source runs out of headroom above 0.50 V and the down sink below 0.10 V
    always_comb begin
        up_amps = pump_amps[trim] * (vctrl < 0.50 ? 1.0 : vctrl > 0.56 ? 0.0 : (0.56 - vctrl) / 0.06);
        dn_amps = pump_down_amps(int'(trim)) * (vctrl > 0.10 ? 1.0 : vctrl < 0.04 ? 0.0 : (vctrl - 0.04) / 0.06);
        tap = tap_volts[sel > 2'd2 ? 2 : int'(sel)];
        if (!enable) begin
            i_ctrl = 0.0;
            i_mid = 0.0;
        end else if (preset) begin
            // both pump currents steered to the dummy node, both ends of R1 driven from the tap
            i_ctrl = (tap - vctrl) / preset_ohm;
            i_mid = (tap - vmid) / preset_ohm;
        end else if (cal) begin
            // only the C1 end of R1 held at the middle tap, the pump on vctrl as in normal operation
            i_ctrl = (up ? up_amps : 0.0) - (dn ? dn_amps : 0.0);
            i_mid = (tap_volts[1] - vmid) / cal_ohm;
        end else begin
            i_ctrl = (up ? up_amps : 0.0) - (dn ? dn_amps : 0.0);
            i_mid = 0.0;
        end
    end

endmodule
