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
    output logic       cal,
    output logic       hold_ref,
    output logic       hold_fb,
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
    localparam logic [1:0] TAP_MIDDLE = 2'd1;

    // settling times in reference cycles. A tap change settles on C1 through the tap's 100 Ohm, 67 ns at the slow
    // corner, and five time constants take 168 cycles at 500 MHz
    localparam logic [8:0] SETTLE_START = 9'd255;
    localparam logic [8:0] SETTLE_TAP = 9'd191;
    localparam logic [8:0] SETTLE_BAND = 9'd15;
    localparam logic [8:0] SETTLE_CAL = 9'd127;

    // loop-gain target as count step times reference code over a count of 1024 cycles. The output frequency step
    // Imin R1 Kvco is 157 uA GHz/V times 2.6 kOhm, 408 MHz, and stays so with the pump at 14 times and R1 at a
    // fourteenth, since only their product enters. (R1 + Rtap) / R1 is taken as 1.0, so the hold's resistance
    // must stay within 3 % of R1. T = 408.2 MHz * 1024 / (32 * 2.5 MHz) = 5225
    localparam logic [15:0] TARGET = 16'd5225;
    localparam logic [11:0] CAL_WINDOW = 12'd1024;
    localparam logic [2:0] CAL_START_CODE = 3'd4;
    localparam logic [11:0] CAL_MIN_STEP = 12'd2;

    // cycles that the decision waits for the step, the product and the comparisons, one register each
    localparam logic [8:0] CAL_STAGES = 9'd3;

    // boundaries T 1.25^(k - 6.5) for k = 0 to 13 in 16-bit fixed point, round(65536 * 1.25^(k - 6.5)).
    // k = 6 and 7 bound the window around T, the others count the codes beyond it
    function automatic logic [19:0] boundary_ratio(input int k);
        case (k)
            0: boundary_ratio = 20'd15366;
            1: boundary_ratio = 20'd19208;
            2: boundary_ratio = 20'd24010;
            3: boundary_ratio = 20'd30012;
            4: boundary_ratio = 20'd37515;
            5: boundary_ratio = 20'd46894;
            6: boundary_ratio = 20'd58617;
            7: boundary_ratio = 20'd73271;
            8: boundary_ratio = 20'd91589;
            9: boundary_ratio = 20'd114487;
            10: boundary_ratio = 20'd143108;
            11: boundary_ratio = 20'd178885;
            12: boundary_ratio = 20'd223607;
            default: boundary_ratio = 20'd279508;
        endcase
    endfunction

    // boundary times 65536
    function automatic logic [35:0] boundary(input int k);
        boundary = {20'd0, TARGET} * {16'd0, boundary_ratio(k)};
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

    typedef enum logic [3:0] {
        STEP_START,
        STEP_SEARCH,
        STEP_NEAR,
        STEP_CHOOSE,
        STEP_CAL_START,
        STEP_CAL_UP,
        STEP_CAL_DOWN,
        STEP_CAL_ZERO,
        STEP_CAL_DECIDE,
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
    logic       cal_q;
    logic       hold_ref_request;
    logic       hold_fb_request;
    logic       hold_ref_q;
    logic       hold_fb_q;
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

    // window and reference code as latched at the start of the sequence
    logic [1:0] window_run;
    logic [7:0] reference_run;

    // window of 32, 64 or 128 reference cycles; the target is a quarter of it
    logic [11:0] window_length;
    logic [8:0] target;
    logic [8:0] tolerance;
    logic [6:0] lock_windows;

    assign window_length = 12'd32 << window_run;
    assign target = 9'd8 << window_run;
    assign tolerance = 9'd1 << window_run;

    // lock needs 2048 reference cycles without slip, so that an error of 0.2 % slips a count before lock
    assign lock_windows = 7'd64 >> window_run;

    // count window
    logic        window_start;
    logic [11:0] window_cycles;
    logic        window_chain;
    logic        window_busy;
    logic        window_done;
    logic [11:0] count;

    pll_window window (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .cnt_clk  (cnt_clk),
        .cnt_rst_n(rst_n),
        .start    (window_start),
        .chain    (window_chain),
        .length   (window_cycles),
        .busy     (window_busy),
        .done     (window_done),
        .count    (count)
    );

    // reference presence, judged in the cnt_clk domain
    logic reference_missing;
    logic missing_meta;
    logic missing_sync;
    logic missing_taken;

    pll_presence presence (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .cnt_clk    (cnt_clk),
        .cnt_rst_n  (rst_n),
        .acknowledge(missing_taken),
        .missing    (reference_missing)
    );

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            missing_meta <= 1'b0;
        else
            missing_meta <= reference_missing;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            missing_sync <= 1'b0;
        else
            missing_sync <= missing_meta;

    // accumulated slip of the lock monitor in counts
    logic signed [13:0] slip;
    logic signed [13:0] slip_next;
    logic               slipped;
    assign slip_next = slip + $signed({2'd0, count}) - $signed({5'd0, target});
    assign slipped = slip_next >= 14'sd2 || slip_next <= -14'sd2;

    // distance from the target, held at 511 above it
    logic [11:0] distance;
    logic [8:0]  error;
    assign distance = count > {3'd0, target} ? count - {3'd0, target} : {3'd0, target} - count;
    assign error = distance[11:9] != 3'd0 ? '1 : distance[8:0];

    // loop-gain calibration: smaller of the up and down steps times the reference code
    logic [11:0] count_up;
    logic [11:0] count_down;
    logic [11:0] count_zero;
    logic [11:0] step_up;
    logic [11:0] step_down;
    logic [11:0] cal_step;
    logic [19:0] cal_product;
    logic        cal_long;
    logic        cal_retry;
    logic [3:0]  passed_above;
    logic [3:0]  passed_below;
    logic [3:0]  codes_above;
    logic [3:0]  codes_below;
    logic [2:0]  cal_candidate;
    logic [2:0]  cal_kept;
    logic [11:0] cal_length;

    assign step_up = count_up > count_zero ? count_up - count_zero : '0;
    assign step_down = count_zero > count_down ? count_zero - count_down : '0;

    // codes 0 to 2 count over twice the cycles, so their products are compared with twice the boundaries
    assign cal_long = trim_q <= 3'd2;
    assign cal_length = cal_long ? CAL_WINDOW << 1 : CAL_WINDOW;

    logic [35:0] cal_scaled;
    assign cal_scaled = {cal_product, 16'd0};

    always_comb begin
        passed_above = '0;
        passed_below = '0;
        for (int k = 0; k < 7; k++)
            if (cal_scaled < (boundary(k) << cal_long))
                passed_below = passed_below + 4'd1;
        for (int k = 7; k < 14; k++)
            if (cal_scaled > (boundary(k) << cal_long))
                passed_above = passed_above + 4'd1;
    end

    always_comb begin
        int code;
        code = int'(trim_q) + int'(codes_below) - int'(codes_above);
        cal_candidate = code < 0 ? 3'd0 : code > 7 ? 3'd7 : 3'(code);
    end

    // one code further where the candidate still lies outside the window around the target
    always_comb begin
        cal_kept = trim_q;
        if (codes_above != '0 && trim_q != 3'd0)
            cal_kept = trim_q - 3'd1;
        else if (codes_below != '0 && trim_q != 3'd7)
            cal_kept = trim_q + 3'd1;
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
    logic [6:0] hits;
    logic [8:0] windows;
    logic [8:0] window_number;
    logic [8:0] timeout_windows;
    logic       timeout_over;
    logic [11:0] loss_age;
    logic       loss_remembered;

    // step, product and comparisons are loaded one stage a reference cycle in the decision step, because together
    // they take longer than a cycle at 500 MHz. The counts, trim_q and reference_run stay put meanwhile, and the
    // stages hold still at other times
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            cal_step <= '0;
            cal_product <= '0;
            codes_above <= '0;
            codes_below <= '0;
        end else if (step == STEP_CAL_DECIDE) begin
            cal_step <= step_up < step_down ? step_up : step_down;
            cal_product <= cal_step * reference_run;
            codes_above <= passed_above;
            codes_below <= passed_below;
        end

    logic       keep;
    logic [2:0] decided;
    logic       forced_change;

    assign keep = count >= {3'd0, target};
    assign decided = keep ? result | trial_bit : result;

    // of two bands equally far from the target, one above and one below it, keep the faster one, whose loop
    // settles below the middle tap, where the regulator has more headroom
    logic better_tie;
    assign better_tie = count > {3'd0, target};

    // the lock wait ends on the first missed window from the timeout on, so that a short timeout never rules out
    // a lock already being qualified
    assign window_number = windows == 9'd256 ? windows : windows + 9'd1;
    assign timeout_windows = lock_timeout == 8'd0 ? 9'd256 : {1'b0, lock_timeout};
    assign timeout_over = window_number >= timeout_windows;
    assign window_chain = state == LOCK_WAIT || state == LOCKED;
    assign forced_change = (force_band && band_forced != band_q) || (force_trim && trim_forced != trim_q);

    // a loss of lock is remembered for 65536 reference cycles of lock-monitor windows, 512 windows of 128, counted
    // in windows of 32 so that every window setting remembers it as long
    localparam logic [11:0] LOSS_FORGOTTEN = 12'h800;
    assign loss_remembered = !loss_age[11];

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
            slip <= '0;
            loss_age <= LOSS_FORGOTTEN;
            missing_taken <= 1'b0;
            window_run <= 2'd2;
            reference_run <= 8'd175;
            count_up <= '0;
            count_down <= '0;
            count_zero <= '0;
            cal_retry <= 1'b0;
            window_start <= 1'b0;
            window_cycles <= '0;
            band_q <= '0;
            trim_q <= '0;
            preset_q <= 1'b1;
            sel_q <= TAP_MIDDLE;
            ldo_en_q <= 1'b0;
            cal_q <= 1'b0;
            hold_ref_request <= 1'b0;
            hold_fb_request <= 1'b0;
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
                        slip <= '0;
                        window_run <= window_select;
                        reference_run <= reference;
                    end else begin
                        state <= SETTLE;
                        step <= STEP_START;
                        timer <= SETTLE_START;
                    end
                end

                // a window still running after a restart must end before the next one starts. before the zero count
                // the reference hold is released for one cycle, so that exactly one reference edge resets the down
                // flip-flop of the phase detector
                SETTLE:
                    if (step == STEP_CAL_ZERO && !hold_ref_request) begin
                        hold_ref_request <= 1'b1;
                        timer <= timer - 9'd1;
                    end else if (timer != '0) begin
                        timer <= timer - 9'd1;
                    end else if (!window_busy) begin
                        // a band forced during the search ends it
                        if (force_band && (step == STEP_SEARCH || step == STEP_NEAR || step == STEP_CHOOSE)) begin
                            step <= STEP_CAL_START;
                            best_band <= band_forced;
                            best_valid <= 1'b1;
                        end else case (step)
                            STEP_START: begin
                                window_run <= window_select;
                                reference_run <= reference;
                                if (force_band) begin
                                    step <= STEP_CAL_START;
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
                            end

                            STEP_CHOOSE: begin
                                // the end bands go on to the lock wait, whose timeout decides
                                band_q <= best_band;
                                if (best_band != 3'd0 && best_band != 3'd7 && best_error > tolerance) begin
                                    state <= FAILED;
                                end else begin
                                    step <= STEP_CAL_START;
                                end
                            end

                            // a forced trim skips the calibration
                            STEP_CAL_START:
                                if (force_trim) begin
                                    step <= STEP_RETURN;
                                    timer <= SETTLE_TAP;
                                end else begin
                                    step <= STEP_CAL_UP;
                                    preset_q <= 1'b0;
                                    cal_q <= 1'b1;
                                    hold_fb_request <= 1'b1;
                                    trim_q <= CAL_START_CODE;
                                    cal_retry <= 1'b0;
                                    timer <= SETTLE_CAL;
                                end

                            STEP_CAL_DECIDE:
                                if (cal_step < CAL_MIN_STEP && !force_trim) begin
                                    state <= FAILED;
                                end else if (!cal_retry && cal_candidate != trim_q && !force_trim) begin
                                    trim_q <= cal_candidate;
                                    cal_retry <= 1'b1;
                                    step <= STEP_CAL_UP;
                                    hold_ref_request <= 1'b0;
                                    hold_fb_request <= 1'b1;
                                    timer <= SETTLE_CAL;
                                end else begin
                                    if (cal_retry)
                                        trim_q <= cal_kept;
                                    cal_q <= 1'b0;
                                    hold_ref_request <= 1'b0;
                                    hold_fb_request <= 1'b0;
                                    preset_q <= 1'b1;
                                    sel_q <= TAP_MIDDLE;
                                    step <= STEP_RETURN;
                                    timer <= SETTLE_TAP;
                                end

                            STEP_RETURN: begin
                                preset_q <= 1'b0;
                                state <= LOCK_WAIT;
                                hits <= '0;
                                windows <= '0;
                                slip <= '0;
                            end

                            default: begin
                                state <= WINDOW;
                                window_start <= 1'b1;
                                window_cycles <= cal_q ? cal_length : window_length;
                            end
                        endcase
                    end

                // a count of zero is a stopped cnt_clk
                WINDOW:
                    if (window_done && count == '0) begin
                        state <= FAILED;
                    end else if (window_done) begin
                        state <= DECIDE;
                        if (step == STEP_SEARCH || step == STEP_NEAR) begin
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
                                // only band 0 is left uncounted by the search, and its slower neighbour has been
                                step <= STEP_NEAR;
                                band_q <= decided;
                            end else begin
                                step <= STEP_CHOOSE;
                                timer <= '0;
                            end
                        end

                        STEP_NEAR: begin
                            step <= STEP_CHOOSE;
                            timer <= '0;
                        end

                        // up, down, then zero: the phase detector keeps its state under the holds, and in this order
                        // each state can be reached from the one before
                        STEP_CAL_UP: begin
                            count_up <= count;
                            step <= STEP_CAL_DOWN;
                            hold_ref_request <= 1'b1;
                            hold_fb_request <= 1'b0;
                            timer <= SETTLE_CAL;
                        end

                        STEP_CAL_DOWN: begin
                            count_down <= count;
                            step <= STEP_CAL_ZERO;
                            hold_ref_request <= 1'b0;
                            hold_fb_request <= 1'b1;
                            timer <= SETTLE_CAL;
                        end

                        STEP_CAL_ZERO: begin
                            count_zero <= count;
                            step <= STEP_CAL_DECIDE;
                            timer <= CAL_STAGES;
                        end

                        default: ;
                    endcase
                end

                // the windows run back to back on one grid. A second loss while the first is remembered is a failure
                LOCK_WAIT, LOCKED:
                    if (!window_busy && !window_done && !window_start) begin
                        window_start <= 1'b1;
                        window_cycles <= window_length;
                    end else if (window_done) begin
                        windows <= window_number;
                        if (loss_remembered)
                            loss_age <= loss_age + (12'd1 << window_run);
                        if (state == LOCKED) begin
                            if (slipped) begin
                                lock_q <= 1'b0;
                                lol_q <= 1'b1;
                                if (loss_remembered) begin
                                    state <= FAILED;
                                end else begin
                                    loss_age <= '0;
                                    preset_q <= 1'b1;
                                    sel_q <= TAP_MIDDLE;
                                    state <= SETTLE;
                                    step <= STEP_START;
                                    timer <= SETTLE_TAP;
                                end
                            end else begin
                                slip <= slip_next;
                            end
                        end else if (slip_next == '0) begin
                            hits <= hits + 7'd1;
                            if (hits + 7'd1 == lock_windows) begin
                                lock_q <= 1'b1;
                                state <= LOCKED;
                                windows <= '0;
                            end
                        end else begin
                            hits <= '0;
                            if (timeout_over)
                                state <= FAILED;
                        end
                    end

                FAILED: begin
                    fail_q <= 1'b1;
                    lock_q <= 1'b0;
                    preset_q <= 1'b0;
                    cal_q <= 1'b0;
                    hold_ref_request <= 1'b0;
                    hold_fb_request <= 1'b0;
                    sel_q <= TAP_MIDDLE;
                    if (best_valid)
                        band_q <= best_band;
                end

                default:
                    state <= IDLE;
            endcase

            // a band or trim forced during the calibration starts it again in the forced band from the middle tap, as
            // after the search, so that no decision mixes counts of two bands or codes. A forced trim then skips it
            if (cal_q && state != FAILED && forced_change) begin
                state <= SETTLE;
                step <= STEP_CAL_START;
                timer <= '0;
                cal_q <= 1'b0;
                hold_ref_request <= 1'b0;
                hold_fb_request <= 1'b0;
                preset_q <= 1'b1;
                sel_q <= TAP_MIDDLE;
            end

            // forcing
            if (force_band)
                band_q <= band_forced;
            if (force_trim)
                trim_q <= trim_forced;

            // a reference that went missing returns to a cold start from any state
            if (!missing_sync)
                missing_taken <= 1'b0;

            if (restart || (missing_sync && !missing_taken)) begin
                state <= SETTLE;
                step <= STEP_START;
                timer <= SETTLE_START;
                preset_q <= 1'b1;
                sel_q <= TAP_MIDDLE;
                cal_q <= 1'b0;
                hold_ref_request <= 1'b0;
                hold_fb_request <= 1'b0;
                lock_q <= 1'b0;
                fail_q <= 1'b0;
                window_start <= 1'b0;
            end
            if (restart)
                loss_age <= LOSS_FORGOTTEN;

            // a presence trip is not a loss of lock and leaves the memory of losses as it is. The count of the
            // window that spans the reference's absence passes the same two stages as the trip, so it is never
            // judged before the trip is taken
            if (missing_sync && !missing_taken) begin
                lol_q <= 1'b1;
                missing_taken <= 1'b1;
            end
        end
    end

    // the holds change on the falling edge, while the reference is low, so that releasing or asserting the
    // reference hold never makes an edge of its own at the phase detector
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            hold_ref_q <= 1'b0;
            hold_fb_q <= 1'b0;
        end else begin
            hold_ref_q <= hold_ref_request;
            hold_fb_q <= hold_fb_request;
        end

    // outputs hold the straps and the reset levels until the release is synchronised. with warm high the reset
    // levels leave the loop running: preset low and the regulator enabled, so that a reset of the logic alone does
    // not knock a locked loop out of lock
    assign band = running ? band_q : band_reset;
    assign trim = running ? trim_q : trim_reset;
    // a missing reference holds the ring at the tap, clears lock and sets lol at once, without ref_clk
    assign preset = running ? preset_q || reference_missing : !warm;
    assign sel = sel_q;
    assign ldo_en = running ? ldo_en_q : warm;
    assign cal = cal_q;
    assign hold_ref = hold_ref_q;
    assign hold_fb = hold_fb_q;
    assign lock = lock_q && !reference_missing;
    assign lol = lol_q || reference_missing;
    assign search_fail = fail_q;

    // register read
    logic [7:0] count_byte;
    assign count_byte = count[11:8] != 4'd0 ? 8'hff : count[7:0];

    always_comb begin
        case (reg_addr)
            ADDR_STATUS: reg_rdata = {3'd0, preset, ldo_en, fail_q, lol, lock};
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
