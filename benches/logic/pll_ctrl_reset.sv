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

    // 437.5 MHz reference, cnt_clk a quarter of it and 40 ps after a rising reference edge as in lock, so every
    // count is the target
    always #1143 ref_clk = !ref_clk;
    initial begin
        #1183;
        forever #4572 cnt_clk = !cnt_clk;
    end

    // cycles after the release. The search windows of 128 cycles start after the release synchroniser (2), the
    // settling at the middle tap (256) and each band's settling (16), and the decision takes two cycles
    localparam int COLD_CYCLES = 700;
    localparam int WARM_CYCLES = 2600;
    localparam int FIRST_WINDOW = 274;
    localparam int FIRST_WINDOW_END = 403;
    localparam int FIRST_COUNT = 404;
    localparam int SECOND_TRIAL = 421;
    localparam int SECOND_TRIAL_END = 550;

    // lock needs 2048 reference cycles without slip, 16 windows of the reset window length (128)
    localparam int EARLIEST_LOCK = 2048;

    localparam logic [1:0] TAP_MIDDLE = 2'd1;

    // unknown bits, sticky over the whole test
    logic [23:0]  outputs;
    logic [23:0]  outputs_unknown = '0;
    logic [255:0] register_unknown [0:255];
    string        register_name [0:255];
    int           registers = 0;
    int           slot;
    int           samples = 0;

    assign outputs = {reg_rdata, band, trim, preset, sel, ldo_en, cal, hold_ref, hold_fb, lock, lol, search_fail};

    int    errors = 0;
    int    printed = 0;
    string last_error = "";
    string phase = "";
    int    cycle = 0;

    task automatic expect_that(input bit ok, input string what);
        if (!ok) begin
            errors = errors + 1;
            if (what != last_error && printed < 40) begin
                $display("reset_error: %s, cycle %0d: %s", phase, cycle, what);
                printed = printed + 1;
            end
            last_error = what;
        end
    endtask

    task automatic register(input string name, input int width, input logic [255:0] value);
        if (slot > 255) begin
            expect_that(1'b0, "more registers than the unknown-bit check holds");
            return;
        end
        if (width > 256)
            expect_that(1'b0, {name, " is wider than the unknown-bit check"});
        for (int i = 0; i < width && i < 256; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                register_unknown[slot][i] = 1'b1;
        register_name[slot] = name;
        slot = slot + 1;
        if (slot > registers)
            registers = slot;
    endtask

`ifndef GATE
    // every register with an asynchronous reset, one line each. a name that the RTL no longer has fails
    // the compile
    `define REGISTER(path) register(`"path`", $bits(path), path);

    task automatic check_registers();
        `REGISTER(dut.release_sync)
        `REGISTER(dut.force_band)
        `REGISTER(dut.force_trim)
        `REGISTER(dut.restart)
        `REGISTER(dut.band_forced)
        `REGISTER(dut.trim_forced)
        `REGISTER(dut.reference)
        `REGISTER(dut.window_select)
        `REGISTER(dut.lock_timeout)
        `REGISTER(dut.clear_lol)
        `REGISTER(dut.missing_meta)
        `REGISTER(dut.missing_sync)
        `REGISTER(dut.cal_step)
        `REGISTER(dut.cal_product)
        `REGISTER(dut.codes_above)
        `REGISTER(dut.codes_below)
        `REGISTER(dut.state)
        `REGISTER(dut.step)
        `REGISTER(dut.timer)
        `REGISTER(dut.result)
        `REGISTER(dut.trial_bit)
        `REGISTER(dut.measured)
        `REGISTER(dut.best_band)
        `REGISTER(dut.best_error)
        `REGISTER(dut.best_valid)
        `REGISTER(dut.hits)
        `REGISTER(dut.windows)
        `REGISTER(dut.slip)
        `REGISTER(dut.loss_age)
        `REGISTER(dut.missing_taken)
        `REGISTER(dut.window_run)
        `REGISTER(dut.reference_run)
        `REGISTER(dut.count_up)
        `REGISTER(dut.count_down)
        `REGISTER(dut.count_zero)
        `REGISTER(dut.cal_retry)
        `REGISTER(dut.window_start)
        `REGISTER(dut.window_cycles)
        `REGISTER(dut.band_q)
        `REGISTER(dut.trim_q)
        `REGISTER(dut.preset_q)
        `REGISTER(dut.sel_q)
        `REGISTER(dut.ldo_en_q)
        `REGISTER(dut.cal_q)
        `REGISTER(dut.hold_ref_request)
        `REGISTER(dut.hold_fb_request)
        `REGISTER(dut.lock_q)
        `REGISTER(dut.lol_q)
        `REGISTER(dut.fail_q)
        `REGISTER(dut.hold_ref_q)
        `REGISTER(dut.hold_fb_q)
        `REGISTER(dut.window.gray_meta)
        `REGISTER(dut.window.gray_sync)
        `REGISTER(dut.window.busy)
        `REGISTER(dut.window.done)
        `REGISTER(dut.window.timer)
        `REGISTER(dut.window.base)
        `REGISTER(dut.window.count)
        `REGISTER(dut.window.counter.binary)
        `REGISTER(dut.window.counter.gray)
        `REGISTER(dut.presence.divider)
        `REGISTER(dut.presence.toggle)
        `REGISTER(dut.presence.toggle_meta)
        `REGISTER(dut.presence.toggle_sync)
        `REGISTER(dut.presence.toggle_last)
        `REGISTER(dut.presence.acknowledge_meta)
        `REGISTER(dut.presence.acknowledge_sync)
        `REGISTER(dut.presence.quiet)
        `REGISTER(dut.presence.missing)
    endtask
`endif

    task automatic sample();
        for (int i = 0; i < 24; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                outputs_unknown[i] = 1'b1;
`ifndef GATE
        slot = 0;
        check_registers();
`endif
        samples = samples + 1;
    endtask

    // register reads against the outputs and the reset values, with nothing ever written
    task automatic check_read();
        case (reg_addr)
            3'd0: expect_that(reg_rdata === {3'd0, preset, ldo_en, search_fail, lol, lock}, "status read");
            3'd1: expect_that(reg_rdata === 8'd0, "control read");
            3'd2: expect_that(reg_rdata === {5'd0, band}, "band read");
            3'd3: expect_that(reg_rdata === {5'd0, trim}, "trim read");
            3'd4: expect_that(reg_rdata === 8'd175, "reference read");
            3'd5: expect_that(reg_rdata === 8'd2, "window read");
            3'd6: expect_that(reg_rdata === 8'd32, "lock timeout read");
            default: ;
        endcase
    endtask

    task automatic check_in_reset();
        check_read();
        expect_that(band === band_reset && trim === trim_reset, "band and trim at the straps in reset");
        expect_that(preset === !warm && ldo_en === warm, "preset and ldo_en at their reset levels");
        expect_that(sel === TAP_MIDDLE, "sel at the middle tap in reset");
        expect_that({cal, hold_ref, hold_fb} === 3'b000, "cal and holds low in reset");
        expect_that({lock, lol, search_fail} === 3'b000, "status low in reset");
        if (reg_addr == 3'd7)
            expect_that(reg_rdata === 8'd0, "count read 0 in reset");
    endtask

    // cold start: regulator enabled after the release synchroniser, band 4 at the first search window, a count at
    // the target once that window is done, and the search on to band 6 (count at or above the target) or 2
    task automatic check_cold();
        check_read();
        expect_that(preset === 1'b1 && sel === TAP_MIDDLE, "preset high at the middle tap in the search");
        expect_that({cal, hold_ref, hold_fb} === 3'b000, "cal and holds low in the search");
        expect_that({lock, lol, search_fail} === 3'b000, "status low in the search");
        expect_that(trim === trim_reset, "trim at the strap in the search");
        if (cycle == 1)
            expect_that(ldo_en === 1'b0, "ldo_en low until the release is synchronised");
        if (cycle >= 4)
            expect_that(ldo_en === 1'b1, "ldo_en asserted after the release");
        if (cycle < FIRST_WINDOW)
            expect_that(band === band_reset || band === 3'd4, "band at the strap before the search");
        if (cycle >= FIRST_WINDOW && cycle < FIRST_WINDOW_END)
            expect_that(band === 3'd4, "band 4 at the first search window");
        if (cycle >= SECOND_TRIAL && cycle < SECOND_TRIAL_END)
            expect_that(band === 3'd6 || band === 3'd2, "band 6 or 2 at the second search window");
        if (reg_addr == 3'd7 && cycle < FIRST_WINDOW)
            expect_that(reg_rdata === 8'd0, "count read 0 before the first window");
        if (reg_addr == 3'd7 && cycle >= FIRST_COUNT)
            expect_that(reg_rdata >= 8'd31 && reg_rdata <= 8'd33, "count read at the target after the first window");
    endtask

    // warm start: loop left closed on the regulator at the strap codes, and lock only once it is possible
    bit locked_seen;

    task automatic check_warm();
        check_read();
        expect_that(preset === 1'b0 && ldo_en === 1'b1, "preset low and ldo_en high in a warm start");
        expect_that(band === band_reset && trim === trim_reset, "band and trim at the straps in a warm start");
        expect_that(sel === TAP_MIDDLE, "sel at the middle tap in a warm start");
        expect_that({cal, hold_ref, hold_fb} === 3'b000, "cal and holds low in a warm start");
        expect_that({lol, search_fail} === 2'b00, "lol and search_fail low in a warm start");
        expect_that(lock === 1'b0 || lock === 1'b1, "lock known in a warm start");
        if (cycle < EARLIEST_LOCK)
            expect_that(lock === 1'b0, "lock low until a lock is possible");
        if (locked_seen)
            expect_that(lock === 1'b1, "lock held once declared at the target");
        if (lock === 1'b1)
            locked_seen = 1'b1;
        if (cycle == WARM_CYCLES)
            expect_that(locked_seen, "lock declared in a warm start at the target");
    endtask

    // reset from wherever the last phase left the logic, read every address in reset, release, and check the
    // outputs at every falling edge. a release just ahead of a cnt_clk edge lets the presence detector's
    // synchroniser sample the toggle before any reference edge has written it
    task automatic run_phase(input string name, input bit warm_start, input bit before_cnt_edge, input int cycles);
        phase = name;
        cycle = 0;
        locked_seen = 1'b0;
        warm = warm_start;
        rst_n = 1'b0;
        #10;
        repeat (8) begin
            sample();
            check_in_reset();
            reg_addr = reg_addr + 3'd1;
            #130;
        end
        repeat (24) begin
            @(negedge ref_clk);
            sample();
            check_in_reset();
            reg_addr = reg_addr + 3'd1;
        end
        if (before_cnt_edge) begin
            @(posedge cnt_clk);
            #9124 rst_n = 1'b1;
        end else begin
            #300 rst_n = 1'b1;
        end
        repeat (cycles) begin
            @(negedge ref_clk);
            cycle = cycle + 1;
            sample();
            if (warm_start)
                check_warm();
            else
                check_cold();
            reg_addr = reg_addr + 3'd1;
        end
    endtask

    // the first reset comes before any clock edge, the second during the band search, the third in lock
    initial begin
        for (int i = 0; i < 256; i++)
            register_unknown[i] = '0;
        #10;
        run_phase("cold start from power-up", 1'b0, 1'b1, COLD_CYCLES);
        run_phase("warm start from the search", 1'b1, 1'b0, WARM_CYCLES);
        run_phase("cold start from lock", 1'b0, 1'b0, COLD_CYCLES);

        for (int i = 0; i < registers; i++)
            if (register_unknown[i] != '0)
                $display("reset_unknown: %s, %0d bits", register_name[i], $countones(register_unknown[i]));
        if (outputs_unknown != '0)
            $display("reset_unknown: outputs, %0d bits", $countones(outputs_unknown));
        begin
            int unknown;
            unknown = $countones(outputs_unknown);
            for (int i = 0; i < registers; i++)
                unknown = unknown + $countones(register_unknown[i]);
            $display("reset_samples = %0d", samples);
            $display("reset_registers = %0d", registers);
            $display("reset_unknown_bits = %0d", unknown);
            $display("reset_errors = %0d", errors);
        end
        $finish;
    end

endmodule
