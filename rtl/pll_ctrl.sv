module pll_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       cnt_clk,
    input  logic       warm,
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    input  logic [2:0] band_reset,
    input  logic [2:0] trim_reset,
    output logic [2:0] band,
    output logic [2:0] trim,
    output logic       preset,
    output logic [1:0] sel,
    output logic       ldo_en,
    output logic       lock,
    output logic       lol,
    output logic       search_fail
);

    // register addresses
    localparam logic [2:0] ADDR_STATUS = 3'd0;
    localparam logic [2:0] ADDR_CONTROL = 3'd1;
    localparam logic [2:0] ADDR_BAND = 3'd2;
    localparam logic [2:0] ADDR_TRIM = 3'd3;
    localparam logic [2:0] ADDR_REFERENCE = 3'd4;
    localparam logic [2:0] ADDR_WINDOW = 3'd5;
    localparam logic [2:0] ADDR_TIMEOUT = 3'd6;
    localparam logic [2:0] ADDR_COUNT = 3'd7;

    // preset taps
    localparam logic [1:0] TAP_LOW = 2'd0;
    localparam logic [1:0] TAP_MIDDLE = 2'd1;
    localparam logic [1:0] TAP_HIGH = 2'd2;

    // settling times in reference cycles
    localparam logic [8:0] SETTLE_START = 9'd255;
    localparam logic [8:0] SETTLE_TAP = 9'd127;
    localparam logic [8:0] SETTLE_BAND = 9'd15;

    // boundaries between pump codes as count difference times reference code, for a calibration window of 256
    // cycles. boundary k is the gain at which 157 uA GHz/V meets the geometric mean of the currents of codes k and
    // k+1 (5.5 uA at code 3, steps of 1.25), with the taps 0.12 V apart and 2.5 MHz a reference code.
    function automatic logic [16:0] gain_limit(input int k);
        case (k)
            0: gain_limit = 17'd19150;
            1: gain_limit = 17'd15320;
            2: gain_limit = 17'd12256;
            3: gain_limit = 17'd9805;
            4: gain_limit = 17'd7844;
            5: gain_limit = 17'd6275;
            default: gain_limit = 17'd5020;
        endcase
    endfunction

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        WINDOW,
        DECIDE,
        LOCK_WAIT,
        LOCKED,
        FAILED
    } state_t;

    typedef enum logic [2:0] {
        STEP_START,
        STEP_SEARCH,
        STEP_NEAR,
        STEP_NEXT,
        STEP_CHOOSE,
        STEP_GAIN_LOW,
        STEP_GAIN_HIGH,
        STEP_RETURN
    } step_t;

    // reset release
    logic [1:0] release_sync;
    logic       running;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            release_sync <= '0;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign running = release_sync[1];

    // registers
    logic       force_band;
    logic       force_trim;
    logic       restart;
    logic [2:0] band_forced;
    logic [2:0] trim_forced;
    logic [7:0] reference;
    logic [1:0] window_select;
    logic [7:0] lock_timeout;

    logic [2:0] band_q;
    logic [2:0] trim_q;
    logic       preset_q;
    logic [1:0] sel_q;
    logic       ldo_en_q;
    logic       lock_q;
    logic       lol_q;
    logic       fail_q;
    logic       clear_lol;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            force_band <= 1'b0;
            force_trim <= 1'b0;
            restart <= 1'b0;
            band_forced <= '0;
            trim_forced <= '0;
            reference <= 8'd175;
            window_select <= 2'd2;
            lock_timeout <= 8'd32;
            clear_lol <= 1'b0;
        end else begin
            restart <= 1'b0;
            clear_lol <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    ADDR_STATUS:
                        clear_lol <= reg_wdata[1];
                    ADDR_CONTROL: begin
                        force_band <= reg_wdata[0];
                        force_trim <= reg_wdata[1];
                        restart <= reg_wdata[2];
                    end
                    ADDR_BAND:
                        band_forced <= reg_wdata[2:0];
                    ADDR_TRIM:
                        trim_forced <= reg_wdata[2:0];
                    ADDR_REFERENCE:
                        reference <= reg_wdata;
                    ADDR_WINDOW:
                        window_select <= reg_wdata[1:0] == 2'd3 ? 2'd2 : reg_wdata[1:0];
                    ADDR_TIMEOUT:
                        lock_timeout <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    // window of 32, 64 or 128 reference cycles; the target is a quarter of it
    logic [8:0] window_length;
    logic [8:0] gain_length;
    logic [8:0] target;
    logic [8:0] tolerance;

    assign window_length = 9'd32 << window_select;
    assign gain_length = 9'd64 << window_select;
    assign target = 9'd8 << window_select;
    assign tolerance = 9'd1 << window_select;

    // count window
    logic       window_start;
    logic [8:0] window_cycles;
    logic       window_busy;
    logic       window_done;
    logic       window_stall;
    logic [8:0] count;

    pll_window window (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .cnt_clk  (cnt_clk),
        .cnt_rst_n(rst_n),
        .start    (window_start),
        .length   (window_cycles),
        .busy     (window_busy),
        .done     (window_done),
        .stall    (window_stall),
        .count    (count)
    );

    logic [8:0] error;
    assign error = count > target ? count - target : target - count;

    // pump code from the gain
    logic [8:0]  gain_low;
    logic [8:0]  difference;
    logic [16:0] product;
    logic [2:0]  gain_code;

    assign difference = count > gain_low ? count - gain_low : '0;
    assign product = difference * reference;

    always_comb begin
        gain_code = 3'd0;
        for (int k = 0; k < 7; k++)
            if ({product, 8'd0} < ({8'd0, gain_limit(k)} << (9'd6 + {7'd0, window_select})))
                gain_code = gain_code + 3'd1;
    end

    // sequencer
    state_t     state;
    step_t      step;
    logic [8:0] timer;
    logic [2:0] result;
    logic [2:0] trial_bit;
    logic [7:0] measured;
    logic [2:0] best_band;
    logic [8:0] best_error;
    logic       best_valid;
    logic [1:0] hits;
    logic [7:0] windows;

    logic       keep;
    logic [2:0] decided;
    logic [2:0] neighbour;

    assign keep = count >= target;
    assign decided = keep ? result | trial_bit : result;
    assign neighbour = result + 3'd1;

    // of two bands equally far from the target, keep the one further towards it
    logic better_tie;
    assign better_tie = count < target ? band_q < best_band : band_q > best_band;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            step <= STEP_START;
            timer <= '0;
            result <= '0;
            trial_bit <= '0;
            measured <= '0;
            best_band <= '0;
            best_error <= '1;
            best_valid <= 1'b0;
            hits <= '0;
            windows <= '0;
            gain_low <= '0;
            window_start <= 1'b0;
            window_cycles <= '0;
            band_q <= '0;
            trim_q <= '0;
            preset_q <= 1'b1;
            sel_q <= TAP_MIDDLE;
            ldo_en_q <= 1'b0;
            lock_q <= 1'b0;
            lol_q <= 1'b0;
            fail_q <= 1'b0;
        end else if (!running) begin
            // straps load band and trim until the reset release reaches the sequencer, and a warm start keeps
            // the loop closed and the regulator on through it
            band_q <= band_reset;
            trim_q <= trim_reset;
            preset_q <= !warm;
            ldo_en_q <= warm;
        end else begin
            window_start <= 1'b0;
            if (clear_lol)
                lol_q <= 1'b0;

            case (state)
                IDLE: begin
                    ldo_en_q <= 1'b1;
                    if (warm) begin
                        preset_q <= 1'b0;
                        state <= LOCK_WAIT;
                        hits <= '0;
                        windows <= '0;
                    end else begin
                        state <= SETTLE;
                        step <= STEP_START;
                        timer <= SETTLE_START;
                    end
                end

                // a window still running after a restart must end before the next one starts
                SETTLE:
                    if (timer != '0) begin
                        timer <= timer - 9'd1;
                    end else if (!window_busy) begin
                        case (step)
                            STEP_START:
                                if (force_band) begin
                                    step <= STEP_GAIN_LOW;
                                    sel_q <= TAP_LOW;
                                    timer <= SETTLE_TAP;
                                    best_band <= band_forced;
                                    best_valid <= 1'b1;
                                end else begin
                                    step <= STEP_SEARCH;
                                    result <= '0;
                                    trial_bit <= 3'b100;
                                    measured <= '0;
                                    best_valid <= 1'b0;
                                    best_error <= '1;
                                    band_q <= 3'b100;
                                    timer <= SETTLE_BAND;
                                end

                            STEP_CHOOSE: begin
                                // the end bands go on to the lock wait, whose timeout decides
                                band_q <= best_band;
                                if (best_band != 3'd0 && best_band != 3'd7 && best_error > tolerance) begin
                                    state <= FAILED;
                                end else begin
                                    step <= STEP_GAIN_LOW;
                                    sel_q <= TAP_LOW;
                                    timer <= SETTLE_TAP;
                                end
                            end

                            STEP_RETURN: begin
                                preset_q <= 1'b0;
                                state <= LOCK_WAIT;
                                hits <= '0;
                                windows <= '0;
                            end

                            default: begin
                                state <= WINDOW;
                                window_start <= 1'b1;
                                window_cycles <= step == STEP_GAIN_LOW || step == STEP_GAIN_HIGH ? gain_length : window_length;
                            end
                        endcase
                    end

                WINDOW:
                    if (window_stall) begin
                        state <= FAILED;
                    end else if (window_done) begin
                        state <= DECIDE;
                        if (step == STEP_SEARCH || step == STEP_NEAR || step == STEP_NEXT) begin
                            measured[band_q] <= 1'b1;
                            if (!best_valid || error < best_error || (error == best_error && better_tie)) begin
                                best_band <= band_q;
                                best_error <= error;
                                best_valid <= 1'b1;
                            end
                        end
                    end

                DECIDE: begin
                    state <= SETTLE;
                    timer <= SETTLE_BAND;
                    case (step)
                        STEP_SEARCH: begin
                            result <= decided;
                            trial_bit <= trial_bit >> 1;
                            if (trial_bit != 3'b001) begin
                                band_q <= decided | (trial_bit >> 1);
                            end else if (!measured[decided]) begin
                                step <= STEP_NEAR;
                                band_q <= decided;
                            end else if (decided != 3'd7 && !measured[decided + 3'd1]) begin
                                step <= STEP_NEXT;
                                band_q <= decided + 3'd1;
                            end else begin
                                step <= STEP_CHOOSE;
                                timer <= '0;
                            end
                        end

                        STEP_NEAR:
                            if (result != 3'd7 && !measured[neighbour]) begin
                                step <= STEP_NEXT;
                                band_q <= neighbour;
                            end else begin
                                step <= STEP_CHOOSE;
                                timer <= '0;
                            end

                        STEP_NEXT: begin
                            step <= STEP_CHOOSE;
                            timer <= '0;
                        end

                        STEP_GAIN_LOW: begin
                            gain_low <= count;
                            step <= STEP_GAIN_HIGH;
                            sel_q <= TAP_HIGH;
                            timer <= SETTLE_TAP;
                        end

                        STEP_GAIN_HIGH: begin
                            trim_q <= gain_code;
                            step <= STEP_RETURN;
                            sel_q <= TAP_MIDDLE;
                            timer <= SETTLE_TAP;
                        end

                        default: ;
                    endcase
                end

                LOCK_WAIT, LOCKED:
                    if (window_stall) begin
                        state <= FAILED;
                        lock_q <= 1'b0;
                    end else if (!window_busy && !window_done && !window_start) begin
                        window_start <= 1'b1;
                        window_cycles <= window_length;
                    end else if (window_done) begin
                        if (state == LOCKED) begin
                            if (error >= 9'd2) begin
                                lock_q <= 1'b0;
                                lol_q <= 1'b1;
                                preset_q <= 1'b1;
                                sel_q <= TAP_MIDDLE;
                                state <= SETTLE;
                                step <= STEP_START;
                                timer <= SETTLE_TAP;
                            end
                        end else if (error == '0 && hits == 2'd3) begin
                            lock_q <= 1'b1;
                            state <= LOCKED;
                        end else begin
                            hits <= error == '0 ? hits + 2'd1 : 2'd0;
                            windows <= windows + 8'd1;
                            if (windows + 8'd1 == lock_timeout)
                                state <= FAILED;
                        end
                    end

                FAILED: begin
                    fail_q <= 1'b1;
                    lock_q <= 1'b0;
                    preset_q <= 1'b0;
                    sel_q <= TAP_MIDDLE;
                    if (best_valid)
                        band_q <= best_band;
                end

                default:
                    state <= IDLE;
            endcase

            // forcing
            if (force_band)
                band_q <= band_forced;
            if (force_trim)
                trim_q <= trim_forced;

            if (restart) begin
                state <= SETTLE;
                step <= STEP_START;
                timer <= SETTLE_START;
                preset_q <= 1'b1;
                sel_q <= TAP_MIDDLE;
                lock_q <= 1'b0;
                fail_q <= 1'b0;
                window_start <= 1'b0;
            end
        end
    end

    // outputs hold the straps and the reset levels until the release is synchronised. with warm high the reset
    // levels leave the loop running: preset low and the regulator enabled, so that a reset of the logic alone does
    // not knock a locked loop out of lock
    assign band = running ? band_q : band_reset;
    assign trim = running ? trim_q : trim_reset;
    assign preset = running ? preset_q : !warm;
    assign sel = sel_q;
    assign ldo_en = running ? ldo_en_q : warm;
    assign lock = lock_q;
    assign lol = lol_q;
    assign search_fail = fail_q;

    // register read
    logic [7:0] count_byte;
    assign count_byte = count[8] ? 8'hff : count[7:0];

    always_comb begin
        case (reg_addr)
            ADDR_STATUS: reg_rdata = {3'd0, preset, ldo_en, fail_q, lol_q, lock_q};
            ADDR_CONTROL: reg_rdata = {6'd0, force_trim, force_band};
            ADDR_BAND: reg_rdata = {5'd0, band};
            ADDR_TRIM: reg_rdata = {5'd0, trim};
            ADDR_REFERENCE: reg_rdata = reference;
            ADDR_WINDOW: reg_rdata = {6'd0, window_select};
            ADDR_TIMEOUT: reg_rdata = lock_timeout;
            ADDR_COUNT: reg_rdata = count_byte;
            default: reg_rdata = '0;
        endcase
    end

endmodule
