// vlnggen reorders the ports of a top, so the co-simulation sees one input and one output vector
module pll_ctrl_cosim (
    input  logic [21:0] din,
    output logic [15:0] dout
);

    logic [7:0] reg_rdata;

    pll_ctrl control (
        .ref_clk    (din[0]),
        .rst_n      (din[1]),
        .cnt_clk    (din[2]),
        .warm       (din[3]),
        .reg_we     (din[4]),
        .reg_addr   (din[7:5]),
        .reg_wdata  (din[15:8]),
        .reg_rdata  (reg_rdata),
        .band_reset (din[18:16]),
        .trim_reset (din[21:19]),
        .band       (dout[2:0]),
        .trim       (dout[5:3]),
        .preset     (dout[6]),
        .sel        (dout[8:7]),
        .ldo_en     (dout[9]),
        .lock       (dout[10]),
        .lol        (dout[11]),
        .search_fail(dout[12]),
        .cal        (dout[13]),
        .hold_ref   (dout[14]),
        .hold_fb    (dout[15])
    );

    logic unused;
    assign unused = ^reg_rdata;

endmodule
