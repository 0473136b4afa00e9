module pll_window (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       cnt_clk,
    input  logic       cnt_rst_n,
    input  logic       start,
    input  logic [9:0] length,
    output logic       busy,
    output logic       done,
    output logic       stall,
    output logic [9:0] count
);

    localparam logic [7:0] STOP_LIMIT = 8'd255;

    typedef enum logic [1:0] {
        IDLE,
        COUNT,
        STOP
    } state_t;

    state_t     state;
    logic [9:0] timer;
    logic [7:0] stop_timer;
    logic       run_request;
    logic       run_launch;
    logic       ack_meta;
    logic       ack;
    logic       ack_seen;
    logic       running;
    logic [9:0] counted;

    pll_counter counter (
        .cnt_clk(cnt_clk),
        .rst_n  (cnt_rst_n),
        .run    (run_launch),
        .running(running),
        .count  (counted)
    );

    // launch on the falling edge
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            run_launch <= 1'b0;
            ack_meta <= 1'b0;
        end else begin
            run_launch <= run_request;
            ack_meta <= running;
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            stop_timer <= '0;
            run_request <= 1'b0;
            ack <= 1'b0;
            ack_seen <= 1'b0;
            done <= 1'b0;
            stall <= 1'b0;
            count <= '0;
        end else begin
            ack <= ack_meta;
            done <= 1'b0;
            stall <= 1'b0;

            case (state)
                IDLE:
                    if (start) begin
                        state <= COUNT;
                        timer <= length - 10'd1;
                        run_request <= 1'b1;
                        ack_seen <= 1'b0;
                    end

                COUNT: begin
                    if (ack)
                        ack_seen <= 1'b1;
                    if (timer == '0) begin
                        state <= STOP;
                        run_request <= 1'b0;
                        stop_timer <= '0;
                    end else begin
                        timer <= timer - 10'd1;
                    end
                end

                STOP: begin
                    if (ack)
                        ack_seen <= 1'b1;

                    // the count is stable once the stop has come back through both synchronisers
                    if (ack_seen && !ack) begin
                        state <= IDLE;
                        count <= counted;
                        done <= 1'b1;
                    end else if (stop_timer == STOP_LIMIT) begin
                        state <= IDLE;
                        stall <= 1'b1;
                    end else begin
                        stop_timer <= stop_timer + 8'd1;
                    end
                end

                default:
                    state <= IDLE;
            endcase
        end
    end

    assign busy = state != IDLE;

endmodule
