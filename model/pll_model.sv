module pll_model (
    input  logic step,
    output int   exit_code
);

    import pll_params::*;

    // options
    string test_case;
    string params_path;
    real   fref_hz;
    real   fref_after_hz;
    real   limit_us;
    real   jitter_ps;
    real   stop_count_us;
    real   reset_at_us;
    int    seed;
    int    calibrate_band;
    int    down_band;
    int    zero_band;
    int    forced_trim;
    int    start_band;
    int    start_trim;
    int    hold_windows;
    int    warm_start;
    int    band_strap;
    int    trim_strap;
    real   offset;
    real   drift;
    int    window_setting;
    real   stop_ref_us;
    int    stop_ref_cycles;

    // time
    longint steps = 0;
    logic   timed_out = 1'b0;
    longint limit_steps = 0;

    always @(step) begin
        steps <= steps + 1;
        if (limit_steps != 0 && steps >= limit_steps)
            timed_out <= 1'b1;
    end

    function automatic real now_us();
        return real'(steps) * STEP_S * 1e6;
    endfunction

    // loop
    logic       ref_clk;
    logic       ring_clk;
    logic       fb_clk;
    logic       cnt_clk;
    logic       divided_cnt;
    logic       ref_run = 1'b1;
    logic       up;
    logic       dn;
    logic       preload = 1'b1;
    real        preload_volts = 0.0;
    real        i_ctrl;
    real        i_mid;
    real        vctrl;
    real        vmid;
    real        vreg;
    real        ring_hz;
    real        fb_delay_s;
    real        cnt_delay_s;
    real        cnt_jitter_s;
    logic       cnt_freeze = 1'b0;
    int         overlap_errors;

    logic       rst_n = 1'b0;
    logic       warm = 1'b0;
    logic       reg_we = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic [7:0] reg_rdata;
    logic [2:0] band_reset = 3'd3;
    logic [2:0] trim_reset = 3'd3;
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

    reference_clock reference (
        .step        (step),
        .frequency_hz(fref_hz),
        .run         (ref_run),
        .clock       (ref_clk)
    );

    phase_detector detector (
        .step          (step),
        .reference     (ref_clk),
        .feedback      (fb_clk),
        .hold_ref      (hold_ref),
        .hold_fb       (hold_fb),
        .up            (up),
        .dn            (dn),
        .overlap_errors(overlap_errors)
    );

    charge_pump pump (
        .enable(ldo_en),
        .up    (up),
        .dn    (dn),
        .trim  (trim),
        .preset(preset),
        .cal   (cal),
        .sel   (sel),
        .vctrl (vctrl),
        .vmid  (vmid),
        .i_ctrl(i_ctrl),
        .i_mid (i_mid)
    );

    loop_filter filter (
        .step         (step),
        .preload      (preload),
        .preload_volts(preload_volts),
        .i_ctrl       (i_ctrl),
        .i_mid        (i_mid),
        .vctrl        (vctrl),
        .vmid         (vmid)
    );

    regulator ldo (
        .step   (step),
        .enable (ldo_en),
        .preload(preload),
        .vin    (vctrl),
        .vreg   (vreg)
    );

    ring_oscillator ring (
        .step        (step),
        .vreg        (vreg),
        .band        (band),
        .clock       (ring_clk),
        .frequency_hz(ring_hz)
    );

    clock_divider #(.RATIO(8)) feedback_divider (
        .step    (step),
        .clock   (ring_clk),
        .freeze  (1'b0),
        .delay_s (fb_delay_s),
        .jitter_s(0.0),
        .seed    (1),
        .divided (fb_clk)
    );

    clock_divider #(.RATIO(4)) count_divider (
        .step    (step),
        .clock   (fb_clk),
        .freeze  (cnt_freeze),
        .delay_s (cnt_delay_s),
        .jitter_s(cnt_jitter_s),
        .seed    (seed),
        .divided (divided_cnt)
    );

    // a count clock off the loop's by a given fraction stands in for a loop that runs off frequency while the
    // phase detector still sees it locked. It takes over at a rising edge of the divided clock
    logic offset_on = 1'b0;
    logic offset_clk = 1'b0;
    real  offset_phase = 0.0;

    always @(step)
        if (offset_on) begin
            offset_phase = offset_phase + (1.0 + offset) * fref_hz / 4.0 * STEP_S;
            if (offset_phase >= 1.0)
                offset_phase = offset_phase - 1.0;
            offset_clk <= offset_phase < 0.5;
        end

    // a lasting error from the start: the count clock follows the feedback edges over 4 times 1 plus the drift,
    // through every search and calibration, so the loop locks on the reference while the count slips. It moves on
    // feedback edges rather than on every step, which would slow every case of the model by a quarter
    logic drift_on = 1'b0;
    logic drift_clk = 1'b0;
    real  drift_phase = 0.0;

    always @(posedge fb_clk)
        if (drift_on) begin
            drift_phase = drift_phase + (1.0 + drift) / 4.0;
            if (drift_phase >= 1.0)
                drift_phase = drift_phase - 1.0;
            drift_clk <= drift_phase < 0.5;
        end

    assign cnt_clk = offset_on ? offset_clk : drift_on ? drift_clk : divided_cnt;

    pll_ctrl control (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .cnt_clk    (cnt_clk),
        .warm       (warm),
        .reg_we     (reg_we),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_rdata  (reg_rdata),
        .band_reset (band_reset),
        .trim_reset (trim_reset),
        .band       (band),
        .trim       (trim),
        .preset     (preset),
        .sel        (sel),
        .ldo_en     (ldo_en),
        .cal        (cal),
        .hold_ref   (hold_ref),
        .hold_fb    (hold_fb),
        .lock       (lock),
        .lol        (lol),
        .search_fail(search_fail)
    );

    // assertions
    int  window_errors = 0;
    int  range_errors = 0;
    int  capture_violations = 0;
    int  hold_errors = 0;
    real vctrl_low = 1.0;
    real vctrl_high = 0.0;
    longint launch_step = -1000000;
    longint count_edge_step = -1000000;
    logic   launch_last = 1'b0;
    logic   count_last = 1'b0;
    int     lock_rises = 0;
    logic   lock_last = 1'b0;
    longint ref_fall_step = 0;
    logic   ref_last = 1'b0;
    localparam longint CAPTURE_STEPS = 25;

    always @(step) begin
        if (lock) begin
            if (vctrl < vctrl_low)
                vctrl_low = vctrl;
            if (vctrl > vctrl_high)
                vctrl_high = vctrl;
            if (vctrl < 0.30 || vctrl > 0.50) begin
                if (window_errors == 0)
                    $display("assertion failed: vctrl %.4f V outside 0.30 to 0.50 V in lock at %.3f us", vctrl, now_us());
                window_errors++;
            end
        end

        // the ring counts only inside its fitted range, at the taps and in lock
        if (((preset || cal) && control.window.busy) || lock) begin
            if (vreg < ring_volts[0] - 0.005 || vreg > ring_volts[POINTS - 1] + 0.005) begin
                if (range_errors == 0)
                    $display("assertion failed: vreg %.4f V outside the ring fit while counting at %.3f us", vreg, now_us());
                range_errors++;
            end
        end

        // the phase detector's state while a calibration count runs: up alone with the feedback held, dn alone
        // with the reference held, neither with both held
        if (cal && control.window.busy && (up != (hold_fb && !hold_ref) || dn != (hold_ref && !hold_fb))) begin
            if (hold_errors == 0)
                $display("assertion failed: up %0d and dn %0d with hold_ref %0d and hold_fb %0d in a count at %.3f us",
                         up, dn, hold_ref, hold_fb, now_us());
            hold_errors++;
        end

        // the count's Gray copy is sampled, and the presence toggle launched, on the falling reference edge, away
        // from the cnt_clk edges
        if (!ref_clk && ref_last) begin
            launch_step = steps;
            ref_fall_step = steps;
            if (lock && steps - count_edge_step < CAPTURE_STEPS)
                capture_violations++;
        end
        if (cnt_clk && !count_last) begin
            count_edge_step = steps;
            if (lock && steps - launch_step < CAPTURE_STEPS)
                capture_violations++;
        end
        if (lock && !lock_last)
            lock_rises++;
        ref_last = ref_clk;
        count_last = cnt_clk;
        lock_last = lock;
    end

    // calibration record: the three counts of each measured code
    localparam int MEASURED_MAX = 4;
    int     measured_codes = 0;
    int     measured_code [MEASURED_MAX];
    int     measured_window [MEASURED_MAX];
    int     measured_up [MEASURED_MAX];
    int     measured_down [MEASURED_MAX];
    int     measured_zero [MEASURED_MAX];
    longint cal_cycles = 0;

    always @(posedge ref_clk)
        if (cal)
            cal_cycles++;

    always @(posedge control.window.done)
        if (cal && measured_codes < MEASURED_MAX) begin
            measured_code[measured_codes] = int'(trim);
            measured_window[measured_codes] = int'(control.cal_length);
            if (hold_fb && !hold_ref) begin
                measured_up[measured_codes] = int'(control.count);
            end else if (hold_ref && !hold_fb) begin
                measured_down[measured_codes] = int'(control.count);
            end else begin
                measured_zero[measured_codes] = int'(control.count);
                measured_codes++;
            end
        end

    // a restart of the calibration starts its record again
    int calibration_starts = 0;

    always @(control.step)
        if (int'(control.step) == 4) begin
            measured_codes = 0;
            calibration_starts++;
        end

    // band and trim of each kind of count, sampled between the edges, or 64 where either changed during the count.
    // A decision of the calibration (step 8 left for another count, the return or a failure) must rest on three
    // counts taken at one band and trim
    int         calibration_decisions = 0;
    int         mixed_decisions = 0;
    logic [5:0] count_codes;
    logic       count_steady;
    int         counted_codes [3] = '{-1, -1, -1};
    int         step_last = 0;
    int         state_last = 0;

    always @(negedge ref_clk) begin
        if (control.window_start && cal) begin
            count_codes = {band, trim};
            count_steady = 1'b1;
        end
        if (control.window.busy && {band, trim} != count_codes)
            count_steady = 1'b0;
        if (control.window.done && cal)
            counted_codes[hold_fb && !hold_ref ? 0 : hold_ref && !hold_fb ? 1 : 2] = count_steady ? int'(count_codes) : 64;
        if (step_last == 8 && state_last != 6
                && (int'(control.step) == 5 || int'(control.step) == 9 || int'(control.state) == 6)) begin
            calibration_decisions++;
            if (counted_codes[0] != counted_codes[1] || counted_codes[1] != counted_codes[2] || counted_codes[0] > 63)
                mixed_decisions++;
        end
        step_last = int'(control.step);
        state_last = int'(control.state);
    end

    function automatic int measured_product(int n);
        int up_step;
        int down_step;
        up_step = measured_up[n] - measured_zero[n];
        down_step = measured_zero[n] - measured_down[n];
        return (up_step < down_step ? up_step : down_step) * int'(control.reference_run);
    endfunction

    function automatic real output_hz(int band, real vctrl_volts);
        return ring_frequency(band, regulator_volts(vctrl_volts));
    endfunction

    // the product the calibration aims at, with the ring gain taken over the span of the up and down steps, and
    // the smaller of the two output steps itself, which the counts resolve to one count
    task automatic report_calibration(input int band);
        real up_volts;
        real down_volts;
        real smaller_amps;
        real product_hz;
        real step_hz;
        $display("measured_codes = %0d", measured_codes);
        for (int n = 0; n < measured_codes; n++) begin
            $display("code_%0d = %0d", n + 1, measured_code[n]);
            $display("window_%0d = %0d", n + 1, measured_window[n]);
            $display("count_zero_%0d = %0d", n + 1, measured_zero[n]);
            $display("count_up_%0d = %0d", n + 1, measured_up[n]);
            $display("count_down_%0d = %0d", n + 1, measured_down[n]);
            $display("product_%0d = %0d", n + 1, measured_product(n));
        end
        up_volts = tap_volts[1] + pump_amps[trim] * (r1_ohm + cal_ohm);
        down_volts = tap_volts[1] - pump_down_amps(int'(trim)) * (r1_ohm + cal_ohm);
        smaller_amps = pump_amps[trim] < pump_down_amps(int'(trim)) ? pump_amps[trim] : pump_down_amps(int'(trim));
        product_hz = smaller_amps * (r1_ohm + cal_ohm) * (output_hz(band, up_volts) - output_hz(band, down_volts))
                     / (up_volts - down_volts);
        step_hz = output_hz(band, up_volts) - output_hz(band, tap_volts[1]);
        if (output_hz(band, tap_volts[1]) - output_hz(band, down_volts) < step_hz)
            step_hz = output_hz(band, tap_volts[1]) - output_hz(band, down_volts);
        $display("target_product = %0d", control.TARGET);
        $display("true_product_hz = %.6g", product_hz);
        $display("true_product = %.2f", product_hz * real'(control.CAL_WINDOW) / (32.0 * 2.5e6));
        $display("step_product = %.2f", step_hz * real'(control.CAL_WINDOW) / (32.0 * 2.5e6));
        $display("calibration_cycles = %0d", cal_cycles);
    endtask

    // sequencer trace
    logic trace = 1'b0;

    always @(control.state or control.step or control.window.done)
        if (trace)
            $display("trace %.4f us: state %0d step %0d band %0d sel %0d count %0d vctrl %.4f", now_us(),
                     control.state, control.step, band, sel, control.count, vctrl);

    // register port, driven away from the rising edge
    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        @(negedge ref_clk);
        data = reg_rdata;
    endtask

    task automatic wait_reference(input int cycles);
        repeat (cycles) @(posedge ref_clk);
    endtask

    function automatic logic [7:0] reference_code(real hz);
        return 8'($rtoi(hz / 2.5e6 + 0.5));
    endfunction

    task automatic start_up();
        rst_n = 1'b0;
        wait_reference(8);
        rst_n = 1'b1;
        write_register(3'd4, reference_code(fref_hz));
        if (window_setting >= 0)
            write_register(3'd5, 8'(window_setting));

        // band or trim forced before the sequence starts: a forced band skips the search, a forced trim the
        // calibration
        if (start_band >= 0)
            write_register(3'd2, 8'(start_band));
        if (start_trim >= 0)
            write_register(3'd3, 8'(start_trim));
        if (start_band >= 0 || start_trim >= 0)
            write_register(3'd1, {6'd0, start_trim >= 0, start_band >= 0});
    endtask

    task automatic wait_windows(input int windows);
        repeat (windows) @(posedge control.window.done or posedge timed_out);
    endtask

    task automatic wait_done();
        wait (lock || search_fail || timed_out);
    endtask

    task automatic report_common();
        $display("band = %0d", band);
        $display("trim = %0d", trim);
        $display("locked = %0d", lock);
        $display("search_fail = %0d", search_fail);
        $display("lol = %0d", lol);
        $display("vctrl_volts = %.4f", vctrl);
        $display("ring_hz = %.6g", ring_hz);
    endtask

    // a warm start must keep preset low and the regulator enabled from the reset on
    int     warm_disturbed = 0;
    always @(posedge ref_clk)
        if (warm && (preset || !ldo_en))
            warm_disturbed++;

    // cases
    real    release_us;
    real    done_us;
    logic [7:0] value;
    int     errors;
    int     off_target;
    int     drops;
    int     counted;
    logic   codes_changed;
    longint stop_fall_step;
    longint absent_start;
    longint cnt_rises = 0;
    logic   absent_watch = 1'b0;
    int     lol_cycles = -1;
    int     lock_low_cycles = -1;
    int     cold_starts;
    real    return_us;
    int     losses;
    longint loss_cycle;
    longint fail_cycle;
    longint reference_rises = 0;
    real    loss_us [2];

    always @(posedge ref_clk)
        reference_rises++;

    // count clock cycles from the reference's last falling edge to lol and to lock low
    always @(posedge cnt_clk)
        cnt_rises++;

    always @(step)
        if (absent_watch) begin
            if (lol && lol_cycles < 0)
                lol_cycles = int'(cnt_rises - absent_start);
            if (!lock && lock_low_cycles < 0)
                lock_low_cycles = int'(cnt_rises - absent_start);
        end

    task automatic check_register(input logic [2:0] address, input logic [7:0] expected, input string what);
        read_register(address, value);
        if (value != expected) begin
            errors++;
            $display("register %s: read %0d, expected %0d", what, value, expected);
        end
    endtask

    task automatic check_output(input logic condition, input string what);
        if (!condition) begin
            errors++;
            $display("output check failed: %s", what);
        end
    endtask

    initial begin
        int found;

        exit_code = 0;
        if (!$value$plusargs("case=%s", test_case))
            test_case = "coldstart";
        if (!$value$plusargs("params=%s", params_path)) begin
            $display("model error: no parameter file given");
            exit_code = 2;
            $finish;
        end
        if (!$value$plusargs("fref=%f", fref_hz))
            fref_hz = 437.5e6;
        if (!$value$plusargs("fref_after=%f", fref_after_hz))
            fref_after_hz = fref_hz;
        if (!$value$plusargs("limit_us=%f", limit_us))
            limit_us = 80.0;
        if (!$value$plusargs("jitter_ps=%f", jitter_ps))
            jitter_ps = 0.0;
        if (!$value$plusargs("stop_count_us=%f", stop_count_us))
            stop_count_us = 1.0;
        if (!$value$plusargs("reset_at_us=%f", reset_at_us))
            reset_at_us = 1.5;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("band=%d", calibrate_band))
            calibrate_band = 3;
        if (!$value$plusargs("down_band=%d", down_band))
            down_band = 0;
        if (!$value$plusargs("zero_band=%d", zero_band))
            zero_band = 3;
        if (!$value$plusargs("forced_trim=%d", forced_trim))
            forced_trim = -1;
        if (!$value$plusargs("start_band=%d", start_band))
            start_band = -1;
        if (!$value$plusargs("start_trim=%d", start_trim))
            start_trim = -1;
        if (!$value$plusargs("windows=%d", hold_windows))
            hold_windows = 100;
        if (!$value$plusargs("band_reset=%d", band_strap))
            band_strap = 3;
        if (!$value$plusargs("trim_reset=%d", trim_strap))
            trim_strap = 3;
        if (!$value$plusargs("offset=%f", offset))
            offset = 0.0;
        if (!$value$plusargs("drift=%f", drift))
            drift = 0.0;
        if (!$value$plusargs("window=%d", window_setting))
            window_setting = -1;
        if (!$value$plusargs("stop_ref_us=%f", stop_ref_us))
            stop_ref_us = 2.0;
        if (!$value$plusargs("stop_ref_cycles=%d", stop_ref_cycles))
            stop_ref_cycles = 0;
        warm_start = test_case == "warm" ? 1 : 0;
        drift_on = test_case == "drift";
        trace = $test$plusargs("trace");

        found = load(params_path);
        if (found < 0) begin
            $display("model error: can't read the parameter file %s", params_path);
            exit_code = 2;
            $finish;
        end else if (found < NEEDED) begin
            $display("model error: %0d of the %0d needed keys are missing from %s", NEEDED - found, NEEDED, params_path);
            exit_code = 2;
            $finish;
        end

        fb_delay_s = 3.0 * div_delay_s;
        cnt_delay_s = 2.0 * div_delay_s;
        cnt_jitter_s = jitter_ps * 1e-12;
        band_reset = 3'(band_strap);
        trim_reset = 3'(trim_strap);
        warm = warm_start != 0;
        preload_volts = warm ? tap_volts[1] : 0.0;
        limit_steps = $rtoi(limit_us * 1e-6 / STEP_S);
        $display("case = %s", test_case);
        $display("fref_hz = %.6g", fref_hz);

        @(step);
        @(step);
        preload = 1'b0;

        errors = 0;
        start_up();
        release_us = now_us();

        case (test_case)
            "coldstart", "hold", "step": begin
                wait_done();
                done_us = now_us();
                report_common();
                report_calibration(int'(band));
                if (lock)
                    $display("coldstart_us = %.4f", done_us - release_us + 8.0 / fref_hz * 1e6);
                if (test_case == "hold" && lock) begin
                    off_target = 0;
                    drops = 0;
                    counted = 0;
                    while (counted < hold_windows && !timed_out) begin
                        @(posedge control.window.done or negedge lock or posedge timed_out);
                        if (!lock) begin
                            drops++;
                            wait (lock || search_fail || timed_out);
                            if (!lock)
                                break;
                        end else if (control.window.done) begin
                            counted++;
                            if (control.count != control.target)
                                off_target++;
                        end
                    end
                    $display("hold_windows = %0d", counted);
                    $display("hold_off_target = %0d", off_target);
                    $display("hold_lock_drops = %0d", drops);
                    $display("capture_violations = %0d", capture_violations);
                    $display("locked_after_hold = %0d", lock);
                    $display("lol_after_hold = %0d", lol);
                end
                if (test_case == "step" && lock) begin
                    wait_reference(300);
                    fref_hz = fref_after_hz;
                    write_register(3'd4, reference_code(fref_hz));
                    done_us = now_us();
                    wait (lol || timed_out);
                    if (lol)
                        $display("lol_us = %.4f", now_us() - done_us);
                    wait (lock || search_fail || timed_out);
                    $display("relocked = %0d", lock);
                    $display("relock_us = %.4f", now_us() - done_us);
                    $display("band_after = %0d", band);
                    $display("fref_after_hz = %.6g", fref_hz);
                end
            end

            // lock, then the count clock moves off by the offset: lol must follow
            "offset": begin
                wait_done();
                report_common();
                if (lock) begin
                    wait_windows(2);
                    @(posedge divided_cnt);
                    offset_phase = 0.0;
                    offset_clk = 1'b1;
                    offset_on = 1'b1;
                    done_us = now_us();
                    wait (lol || search_fail || timed_out);
                    $display("offset_lol = %0d", lol);
                    $display("offset_search_fail = %0d", search_fail);
                    $display("lol_after_offset_us = %.4f", now_us() - done_us);
                end
            end

            // a lasting error held until search_fail: each loss of lock is counted, and the reference cycles from
            // the last one to search_fail
            "drift": begin
                losses = 0;
                loss_cycle = -1;
                fork
                    begin
                        wait (search_fail || timed_out);
                    end
                    begin
                        forever begin
                            @(negedge lock);
                            if (losses < 2)
                                loss_us[losses] = now_us();
                            losses++;
                            loss_cycle = reference_rises;
                        end
                    end
                join_any
                disable fork;
                fail_cycle = reference_rises;
                report_common();
                $display("drift_losses = %0d", losses);
                if (search_fail && loss_cycle >= 0)
                    $display("fail_after_loss_cycles = %0d", fail_cycle - loss_cycle);
                for (int n = 0; n < losses && n < 2; n++)
                    $display("loss_%0d_us = %.4f", n + 1, loss_us[n]);
            end

            // cold start that can't reach the target: it must end in search_fail without lock
            "unreachable": begin
                wait (search_fail || timed_out);
                report_common();
            end

            // the window register written in lock must take effect at the next sequence only
            "window_write": begin
                wait_done();
                report_common();
                if (lock) begin
                    wait_windows(2);
                    write_register(3'd5, 8'(window_setting == 1 ? 0 : 1));
                    drops = 0;
                    counted = 0;
                    while (counted < hold_windows && !timed_out) begin
                        @(posedge control.window.done or negedge lock or posedge timed_out);
                        if (!lock) begin
                            drops++;
                            break;
                        end else if (control.window.done) begin
                            counted++;
                        end
                    end
                    $display("written_windows = %0d", counted);
                    $display("written_lock_drops = %0d", drops);
                    $display("written_window_length = %0d", control.window_length);
                    $display("written_lol = %0d", lol);
                end
            end

            // lock, then the reference stops stop_ref_cycles into the second window for stop_ref_us and returns
            "reference_loss": begin
                wait_done();
                report_common();
                if (lock) begin
                    wait_windows(2);
                    wait_reference(stop_ref_cycles);
                    ref_run = 1'b0;
                    @(negedge ref_clk);
                    stop_fall_step = steps;
                    absent_start = cnt_rises;
                    absent_watch = 1'b1;
                    wait (steps >= stop_fall_step + $rtoi(stop_ref_us * 1e-6 / STEP_S) || timed_out);
                    absent_watch = 1'b0;
                    $display("lol_cnt_cycles = %0d", lol_cycles);
                    $display("lock_low_cnt_cycles = %0d", lock_low_cycles);
                    $display("absent_cnt_cycles = %0d", cnt_rises - absent_start);
                    $display("preset_at_return = %0d", preset);
                    $display("vctrl_at_return = %.4f", vctrl);
                    cold_starts = 0;
                    ref_run = 1'b1;
                    return_us = now_us();
                    fork
                        begin
                            wait (lock || search_fail || timed_out);
                        end
                        begin
                            forever begin
                                @(control.step or control.state);
                                if (int'(control.state) == 1 && int'(control.step) == 0)
                                    cold_starts++;
                            end
                        end
                    join_any
                    disable fork;
                    $display("cold_starts_after_return = %0d", cold_starts);
                    $display("relocked = %0d", lock);
                    $display("relock_us = %.4f", now_us() - return_us);
                    $display("lol_after_return = %0d", lol);
                    $display("search_fail_after_return = %0d", search_fail);
                    $display("loss_remembered_after_return = %0d", control.loss_remembered);
                end
            end

            "calibrate": begin
                write_register(3'd2, 8'(calibrate_band));
                write_register(3'd1, 8'd1);
                wait (cal || search_fail || timed_out);
                wait (!cal || timed_out);
                wait_reference(2);
                $display("band = %0d", band);
                $display("trim = %0d", trim);
                $display("search_fail = %0d", search_fail);
                report_calibration(calibrate_band);
            end

            // a calibration in a forced band, and a band forced during its down count and again during the zero
            // count of the calibration that follows; with forced_trim a trim forced during the first up count instead
            "force_calibration": begin
                write_register(3'd2, 8'(calibrate_band));
                write_register(3'd1, 8'd1);
                if (forced_trim >= 0) begin
                    wait ((int'(control.step) == 5 && control.window.busy) || search_fail || timed_out);
                    wait_reference(100);
                    write_register(3'd3, 8'(forced_trim));
                    write_register(3'd1, 8'd3);
                end else begin
                    wait ((int'(control.step) == 6 && control.window.busy) || search_fail || timed_out);
                    wait_reference(100);
                    write_register(3'd2, 8'(down_band));
                    wait ((int'(control.step) == 7 && control.window.busy) || search_fail || timed_out);
                    wait_reference(100);
                    write_register(3'd2, 8'(zero_band));
                end
                wait_done();
                report_common();
                report_calibration(int'(band));
            end

            "count_stop": begin
                wait (now_us() >= stop_count_us || timed_out);
                cnt_freeze = 1'b1;
                done_us = now_us();
                wait (search_fail || lock || timed_out);
                report_common();
                $display("fail_after_stop_us = %.4f", now_us() - done_us);
            end

            "warm": begin
                codes_changed = 1'b0;
                fork
                    begin
                        wait (lock || search_fail || timed_out);
                    end
                    begin
                        forever begin
                            @(band or trim);
                            codes_changed = 1'b1;
                        end
                    end
                join_any
                disable fork;
                report_common();
                $display("preset_after_release = %0d", preset);
                $display("codes_changed = %0d", codes_changed);
                $display("warm_disturbed_cycles = %0d", warm_disturbed);
                if (lock)
                    $display("lock_us = %.4f", now_us() - release_us);
            end

            "reset": begin
                wait (now_us() >= reset_at_us || timed_out);
                $display("state_before_reset = %0d", control.state);
                rst_n = 1'b0;
                wait_reference(4);
                check_output(band == band_reset, "band holds its strap in reset");
                check_output(trim == trim_reset, "trim holds its strap in reset");
                check_output(preset == 1'b1 && sel == 2'd1, "preset at the middle tap in reset");
                check_output(ldo_en == 1'b0, "ldo_en low in reset");
                check_output(!lock && !lol && !search_fail, "status low in reset");
                check_output(reg_addr != 3'd4 || reg_rdata == 8'd175, "reference register at its reset value");
                wait_reference(4);
                rst_n = 1'b1;
                write_register(3'd4, reference_code(fref_hz));
                wait_done();
                report_common();
                $display("reset_output_errors = %0d", errors);
            end

            "registers": begin
                check_register(3'd4, reference_code(fref_hz), "reference");
                write_register(3'd4, 8'd150);
                check_register(3'd4, 8'd150, "reference written");
                write_register(3'd4, reference_code(fref_hz));
                check_register(3'd5, 8'd2, "window reset value");
                write_register(3'd5, 8'd1);
                check_register(3'd5, 8'd1, "window written");
                write_register(3'd5, 8'd3);
                check_register(3'd5, 8'd2, "window limited");
                check_register(3'd6, 8'd32, "lock timeout reset value");
                write_register(3'd6, 8'd40);
                check_register(3'd6, 8'd40, "lock timeout written");
                write_register(3'd2, 8'd5);
                write_register(3'd3, 8'd6);
                write_register(3'd1, 8'd3);
                wait_reference(2);
                check_output(band == 3'd5, "band forced to 5");
                check_output(trim == 3'd6, "trim forced to 6");
                check_register(3'd1, 8'd3, "control");
                check_register(3'd2, 8'd5, "band readback");
                check_register(3'd3, 8'd6, "trim readback");
                write_register(3'd2, 8'd1);
                wait_reference(2);
                check_output(band == 3'd1, "band forced to 1");
                check_register(3'd0, {3'd0, preset, ldo_en, search_fail, lol, lock}, "status");
                write_register(3'd1, 8'd0);
                check_register(3'd1, 8'd0, "control cleared");
                write_register(3'd1, 8'd4);
                wait_reference(2);
                check_output(preset && sel == 2'd1, "restart presets the middle tap");
                wait_done();
                check_register(3'd7, control.count[11:8] != 4'd0 ? 8'hff : control.count[7:0], "count");
                check_register(3'd2, {5'd0, band}, "band after the search");
                report_common();
                $display("register_errors = %0d", errors);
            end

            default: begin
                $display("model error: unknown case %s", test_case);
                exit_code = 2;
                $finish;
            end
        endcase

        $display("finished = %0d", timed_out ? 0 : 1);
        $display("end_us = %.4f", now_us());
        $display("pfd_overlap_errors = %0d", overlap_errors);
        $display("vctrl_window_errors = %0d", window_errors);
        $display("ring_range_errors = %0d", range_errors);
        $display("calibration_hold_errors = %0d", hold_errors);
        $display("calibration_starts = %0d", calibration_starts);
        $display("calibration_decisions = %0d", calibration_decisions);
        $display("mixed_decisions = %0d", mixed_decisions);
        $display("lock_rises = %0d", lock_rises);
        if (vctrl_high > 0.0) begin
            $display("vctrl_locked_low = %.4f", vctrl_low);
            $display("vctrl_locked_high = %.4f", vctrl_high);
        end
        if (overlap_errors != 0 || window_errors != 0 || range_errors != 0 || hold_errors != 0)
            exit_code = 1;
        $finish;
    end

endmodule
