`timescale 1ps / 1ps

module pll_ctrl_reset;

    logic       ref_clk = 1'b0;
    logic       cnt_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       warm = 1'b0;
    logic       reg_we = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic [2:0] band_reset = 3'd5;
    logic [2:0] trim_reset = 3'd2;
    logic [7:0] reg_rdata;
    logic [2:0] band;
    logic [2:0] trim;
    logic       preset;
    logic [1:0] sel;
    logic       ldo_en;
    logic       cal;
    logic       hold_ref;
    logic       hold_fb;
    logic       lock;
    logic       lol;
    logic       search_fail;

    pll_ctrl dut (.*);

    // 437.5 MHz reference, cnt_clk a quarter of it and 40 ps late as in lock
    always #1143 ref_clk = !ref_clk;
    initial begin
        #40;
        forever #4572 cnt_clk = !cnt_clk;
    end

    logic [23:0] outputs;
    logic [23:0] unknown = '0;
    integer      samples = 0;

    assign outputs = {reg_rdata, band, trim, preset, sel, ldo_en, cal, hold_ref, hold_fb, lock, lol, search_fail};

    task automatic sample();
        for (int i = 0; i < 24; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown[i] = 1'b1;
        samples = samples + 1;
    endtask

    // reset asserted before the first clock edge, then every register address read in reset and after the release
    initial begin
        #10 rst_n = 1'b0;
        #10;
        repeat (16) begin
            sample();
            #571 reg_addr = reg_addr + 3'd1;
        end
        repeat (20) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (400) begin
            @(negedge ref_clk);
            sample();
            reg_addr = reg_addr + 3'd1;
        end
        $display("reset_samples = %0d", samples);
        $display("reset_unknown_bits = %0d", $countones(unknown));
        $finish;
    end

endmodule
