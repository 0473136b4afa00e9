module pll_counter (
    input  logic       cnt_clk,
    input  logic       rst_n,
    input  logic       run,
    output logic       running,
    output logic [9:0] count
);

    logic run_meta;
    logic running_last;

    // run is launched from the falling edge of ref_clk, half a reference period from either cnt_clk edge
    always_ff @(posedge cnt_clk or negedge rst_n) begin
        if (!rst_n) begin
            run_meta <= 1'b0;
            running <= 1'b0;
            running_last <= 1'b0;
            count <= '0;
        end else begin
            run_meta <= run;
            running <= run_meta;
            running_last <= running;
            if (running && !running_last)
                count <= 10'd1;
            else if (running && count != '1)
                count <= count + 10'd1;
        end
    end

endmodule
