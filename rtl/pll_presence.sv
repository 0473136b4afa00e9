module pll_presence (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic cnt_clk,
    input  logic cnt_rst_n,
    input  logic acknowledge,
    output logic missing
);

    // cnt_clk cycles without a change of the toggle before the reference counts as missing
    localparam logic [4:0] QUIET_LIMIT = 5'd16;

    logic [2:0] divider;
    logic       toggle;

    // toggle every 8 reference cycles, launched on the falling edge so that in lock it changes half a reference
    // period from the cnt_clk edges that sample it
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            divider <= '0;
            toggle <= 1'b0;
        end else begin
            divider <= divider + 3'd1;
            if (divider == 3'd7)
                toggle <= !toggle;
        end
    end

    logic       toggle_meta;
    logic       toggle_sync;
    logic       toggle_last;
    logic       acknowledge_meta;
    logic       acknowledge_sync;
    logic [4:0] quiet;

    // missing stays set until the sequencer has taken the cold start, so that preset never drops in between
    always_ff @(posedge cnt_clk or negedge cnt_rst_n) begin
        if (!cnt_rst_n) begin
            toggle_meta <= 1'b0;
            toggle_sync <= 1'b0;
            toggle_last <= 1'b0;
            acknowledge_meta <= 1'b0;
            acknowledge_sync <= 1'b0;
            quiet <= '0;
            missing <= 1'b0;
        end else begin
            toggle_meta <= toggle;
            toggle_sync <= toggle_meta;
            toggle_last <= toggle_sync;
            acknowledge_meta <= acknowledge;
            acknowledge_sync <= acknowledge_meta;

            if (toggle_sync != toggle_last)
                quiet <= '0;
            else if (quiet != QUIET_LIMIT)
                quiet <= quiet + 5'd1;

            if (quiet == QUIET_LIMIT)
                missing <= 1'b1;
            else if (acknowledge_sync)
                missing <= 1'b0;
        end
    end

endmodule
