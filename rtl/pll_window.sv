module pll_window (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        cnt_clk,
    input  logic        cnt_rst_n,
    input  logic        start,
    input  logic        chain,
    input  logic [11:0] length,
    output logic        busy,
    output logic        done,
    output logic [11:0] count
);

    logic [13:0] gray;
    logic [13:0] gray_meta;
    logic [13:0] gray_sync;
    logic [13:0] sample;
    logic [13:0] base;
    logic [13:0] counted;
    logic [10:0] timer;

    pll_counter counter (
        .cnt_clk(cnt_clk),
        .rst_n  (cnt_rst_n),
        .gray   (gray)
    );

    // the first stage samples on the falling edge, half a reference period from the cnt_clk edges in lock
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            gray_meta <= '0;
        else
            gray_meta <= gray;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            gray_sync <= '0;
        else
            gray_sync <= gray_meta;

    always_comb
        for (int i = 0; i < 14; i++)
            sample[i] = ^(gray_sync >> i);

    assign counted = sample - base;

    // a window ends exactly length cycles after its start. with chain high the next one starts from the same
    // sample, so back-to-back windows lie on one grid and their counts add up to the whole count
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            done <= 1'b0;
            timer <= '0;
            base <= '0;
            count <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy <= 1'b1;
                base <= sample;
                timer <= 11'(length - 12'd1);
            end else if (busy) begin
                if (timer == '0) begin
                    done <= 1'b1;
                    count <= counted[13:12] != 2'd0 ? '1 : counted[11:0];
                    base <= sample;
                    timer <= 11'(length - 12'd1);
                    busy <= chain;
                end else begin
                    timer <= timer - 11'd1;
                end
            end
        end
    end

endmodule
