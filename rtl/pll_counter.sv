module pll_counter (
    input  logic        cnt_clk,
    input  logic        rst_n,
    output logic [13:0] gray
);

    logic [13:0] binary;
    logic [13:0] next;

    assign next = binary + 14'd1;

    // free-running count, read in the reference domain through its Gray copy, which changes one bit an edge
    always_ff @(posedge cnt_clk or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= next;
            gray <= next ^ (next >> 1);
        end
    end

endmodule
