module regulator (
    input  logic step,
    input  logic enable,
    input  logic preload,
    input  real  vin,
    output real  vreg
);

    import pll_params::*;

    real rate;

    initial vreg = 0.0;

    // one pole at the closed-loop bandwidth towards the dc map; vreg falls to ground while disabled
    always @(step) begin
        rate = 2.0 * 3.141592653589793 * regulator_bandwidth(vin) * STEP_S;
        if (preload)
            vreg = regulator_volts(vin);
        else
            vreg = vreg + rate * ((enable ? regulator_volts(vin) : 0.0) - vreg);
    end

endmodule
