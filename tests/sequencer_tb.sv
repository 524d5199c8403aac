// ============================================================================
// sequencer_tb.sv    Self-checking testbench for the sequencer
// ============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    parameter int PRESET_CYCLES      = 3;
    parameter int PRECHARGE_CYCLES   = 2;
    parameter int SETTLE_CYCLES      = 2;
    parameter int LOCK_CYCLES        = 20;
    parameter int MIN_REFRESH_CYCLES = 15;
    parameter int MAX_AGE_CYCLES     = 1700;

    localparam real PERIOD       = 20.0;
    localparam int  CHANGE_CYCLES = PRECHARGE_CYCLES + SETTLE_CYCLES + 2;
    localparam int  CAL_LATENCY  = 8 * (PRESET_CYCLES + 1) + 8 * (CHANGE_CYCLES + LOCK_CYCLES) - 1;
    localparam int  CAL_TIMEOUT  = CAL_LATENCY + 50;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       CAL_START;
    logic [2:0] CODE_IN;
    logic [2:0] CODE;
    logic       CAL_DONE;
    logic [7:0] SEL;
    logic       PRESET;
    logic       OTA_EN;
    logic [7:0] SENSE;
    logic       PRECHARGE;
    logic       STALE;

    sequencer #(
        .PRESET_CYCLES      (PRESET_CYCLES),
        .PRECHARGE_CYCLES   (PRECHARGE_CYCLES),
        .SETTLE_CYCLES      (SETTLE_CYCLES),
        .LOCK_CYCLES        (LOCK_CYCLES),
        .MIN_REFRESH_CYCLES (MIN_REFRESH_CYCLES),
        .MAX_AGE_CYCLES     (MAX_AGE_CYCLES)
    ) dut (
        .CLK       (CLK),
        .RST_N     (RST_N),
        .CAL_START (CAL_START),
        .CODE_IN   (CODE_IN),
        .CODE      (CODE),
        .CAL_DONE  (CAL_DONE),
        .SEL       (SEL),
        .PRESET    (PRESET),
        .OTA_EN    (OTA_EN),
        .SENSE     (SENSE),
        .PRECHARGE (PRECHARGE),
        .STALE     (STALE)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // ------------------------------------------------------------------------
    // Check bookkeeping
    // ------------------------------------------------------------------------

    typedef enum int {
        RESET_KNOWN,
        RESET_VALUES,
        IDLE_QUIET,
        ONE_HOT,
        BREAK_BEFORE_MAKE,
        OTA_AT_CHANGE,
        OTA_SETTLE,
        OTA_REFRESH,
        CODE_ALIGNED,
        PRESET_PHASE,
        LOCK_ORDER,
        LOCK_DWELL,
        CAL_DONE_TIME,
        CAL_DONE_STEADY,
        FOLLOW_CODE_IN,
        MIN_REFRESH,
        CHANGE_TAKEN,
        START_IGNORED,
        SENSE_SHAPE,
        SENSE_EXCLUSIVE,
        SENSE_MATCH,
        CHANGE_ORDER,
        CODE_AT_PRECHARGE,
        PRESET_PLAIN,
        STALE_MODEL,
        STALE_CALIBRATION,
        STALE_RISES,
        STALE_CLEARS,
        CHECK_COUNT
    } check_t;

    string names [CHECK_COUNT] = '{
        "reset_known", "reset_values", "idle_quiet", "one_hot", "break_before_make",
        "ota_at_change", "ota_settle", "ota_refresh", "code_aligned", "preset_phase",
        "lock_order", "lock_dwell", "cal_done_time", "cal_done_steady", "follow_code_in",
        "min_refresh", "change_taken", "start_ignored", "sense_shape", "sense_exclusive",
        "sense_match", "change_order", "code_at_precharge", "preset_plain", "stale_model",
        "stale_calibration", "stale_rises", "stale_clears"
    };

    int violations [CHECK_COUNT];
    int evaluations[CHECK_COUNT];

    task automatic check(input check_t id, input bit ok, input string what = "");
        evaluations[id]++;
        if (!ok) begin
            violations[id]++;
            if (violations[id] <= 5)
                $display("FAIL %s at %0d ns: %s (SEL=%b PRESET=%b OTA_EN=%b CODE=%0d CAL_DONE=%b SENSE=%b PRECHARGE=%b STALE=%b)",
                         names[id], $time, what, SEL, PRESET, OTA_EN, CODE, CAL_DONE, SENSE, PRECHARGE, STALE);
        end
    endtask

    // ------------------------------------------------------------------------
    // Entry ages, counted on the clock edges as the sequencer counts them
    // ------------------------------------------------------------------------

    // The reference does not saturate, so it also covers the sequencer's
    // saturating counts.
    int   unrefreshed [8];
    logic stale_expected;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            foreach (unrefreshed[k]) unrefreshed[k] = 0;
            stale_expected = 1'b0;
        end else begin
            stale_expected = 1'b0;
            foreach (unrefreshed[k])
                if (CAL_DONE && unrefreshed[k] > MAX_AGE_CYCLES) stale_expected = 1'b1;
            foreach (unrefreshed[k])
                unrefreshed[k] = SEL[k] && OTA_EN ? 0 : unrefreshed[k] + 1;
        end
    end

    // ------------------------------------------------------------------------
    // Monitor, sampled mid-cycle
    // ------------------------------------------------------------------------

    logic       checking = 1'b0;
    logic [7:0] last_sel;
    logic       last_ota, last_preset, last_done;
    logic [2:0] last_code_in, requested;
    int         since_select, ota_high, preset_run, samples;
    int         preset_start, done_at;
    bit         change_due;
    int         preset_visits [8];
    int         lock_codes [$];
    logic       last_precharge;
    logic [2:0] last_code, left_code;
    logic [7:0] sensed;
    string      kinds;

    // Reduction XOR is used because Icarus 13 returns a wrong $isunknown of
    // a concatenation inside a function or a $display.
    function automatic bit outputs_unknown();
        return (^{CODE, CAL_DONE, SEL, PRESET, OTA_EN, SENSE, PRECHARGE, STALE}) === 1'bx;
    endfunction

    // Output bits seen at X or Z while RST_N is low. Each bit is compared on
    // its own, clear of the same Icarus fault.
    localparam int OUTPUT_BITS = 24;

    logic [OUTPUT_BITS-1:0] reset_unknown_bits = '0;

    task automatic note_reset_outputs();
        logic [OUTPUT_BITS-1:0] sampled;
        sampled = {CODE, CAL_DONE, SEL, PRESET, OTA_EN, SENSE, PRECHARGE, STALE};
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (sampled[i] !== 1'b0 && sampled[i] !== 1'b1) reset_unknown_bits[i] = 1'b1;
    endtask

    task automatic clear_history();
        last_sel     = 8'd0;
        last_ota     = 1'b0;
        last_preset  = 1'b0;
        last_done    = 1'b0;
        last_code_in = CODE_IN;
        since_select = 0;
        ota_high     = 0;
        preset_run   = 0;
        change_due   = 1'b0;
        preset_start = -1;
        done_at      = -1;
        foreach (preset_visits[i]) preset_visits[i] = 0;
        lock_codes.delete();
        last_precharge = 1'b0;
        last_code      = 3'd0;
        left_code      = 3'd0;
        sensed         = 8'd0;
        kinds          = "";
    endtask

    always @(negedge CLK) begin
        if (checking) begin
            samples++;
            check(RESET_KNOWN, !outputs_unknown(), "output unknown");

            if (!RST_N) begin
                note_reset_outputs();
                check(RESET_VALUES, {CODE, CAL_DONE, SEL, PRESET, OTA_EN, SENSE, PRECHARGE, STALE} == '0,
                      "output high in reset");
                clear_history();
            end else begin
                monitor_sample();
            end
        end
    end

    function automatic bit ends_with(input string history, input string tail);
        if (history.len() < tail.len())
            return 1'b0;
        return history.substr(history.len() - tail.len(), history.len() - 1) == tail;
    endfunction

    function automatic string precharge_pattern();
        string pattern = "-";
        repeat (PRECHARGE_CYCLES) pattern = {pattern, "P"};
        return {pattern, "-"};
    endfunction

    function automatic int presets_done();
        int total = 0;
        foreach (preset_visits[i]) total += preset_visits[i];
        return total;
    endfunction

    task automatic monitor_sample();
        bit  rose, fell, in_operation, precharge_start;
        byte kind;

        rose            = last_sel == 8'd0 && SEL != 8'd0;
        fell            = last_sel != 8'd0 && SEL != last_sel;
        in_operation    = last_done;
        precharge_start = PRECHARGE && !last_precharge;

        // Select shape
        check(ONE_HOT, $countones(SEL) <= 1, "more than one select");
        check(BREAK_BEFORE_MAKE, !(last_sel != 8'd0 && SEL != 8'd0 && SEL != last_sel), "select moved without a break");
        if (SEL != 8'd0)
            check(CODE_ALIGNED, SEL == 8'd1 << CODE, "CODE differs from the selected entry");

        // OTA_EN against the selects
        if (SEL != last_sel)
            check(OTA_AT_CHANGE, !OTA_EN && (fell || !last_ota), "OTA_EN high at a select change");
        if (SEL == 8'd0 || PRESET)
            check(OTA_AT_CHANGE, !OTA_EN, "OTA_EN high with no entry or with PRESET");
        since_select = rose ? 1 : (SEL != 8'd0 ? since_select + 1 : 0);
        if (SEL != 8'd0 && !PRESET) begin
            if (since_select <= SETTLE_CYCLES)
                check(OTA_SETTLE, !OTA_EN, "OTA_EN high in a settle cycle");
            else
                check(OTA_REFRESH, OTA_EN, "OTA_EN low after the settle cycles");
        end

        // Preset phase
        if (PRESET) begin
            check(PRESET_PHASE, SEL != 8'd0 && !CAL_DONE, "PRESET without an entry or after calibration");
            if (rose && preset_start < 0) preset_start = samples;
        end
        if (fell && last_preset) begin
            check(PRESET_PHASE, since_select == 0 && SEL == 8'd0, "preset entry left without a break");
            preset_visits[$clog2(last_sel)]++;
        end
        if (last_preset && SEL == last_sel && SEL != 8'd0)
            check(PRESET_PHASE, PRESET, "PRESET dropped while the entry is joined");
        if (PRESET)
            preset_run = last_preset && SEL == last_sel ? preset_run + 1 : 1;
        else if (last_preset)
            check(PRESET_PHASE, preset_run == PRESET_CYCLES, $sformatf("preset dwell of %0d cycles", preset_run));

        // Lock dwell and order
        if (fell && !last_preset && !in_operation) begin
            check(LOCK_DWELL, ota_high == LOCK_CYCLES, $sformatf("lock dwell of %0d cycles", ota_high));
            lock_codes.push_back($clog2(last_sel));
        end

        // Refresh rule in operation
        if (fell && !last_preset && in_operation)
            check(MIN_REFRESH, ota_high >= MIN_REFRESH_CYCLES, $sformatf("entry left after %0d cycles of refresh", ota_high));
        if (change_due)
            check(CHANGE_TAKEN, SEL == 8'd0, "a due code change was not taken");
        // the code asked for when the refresh ended is the one selected next
        if (fell)
            requested = last_code_in;
        if (rose && CAL_DONE)
            check(FOLLOW_CODE_IN, SEL == 8'd1 << requested, "selected entry is not the CODE_IN that ended the refresh");

        // Sense switches and precharge buffer
        check(SENSE_SHAPE, $countones(SENSE) <= 1, "more than one sense switch");
        check(SENSE_SHAPE, PRECHARGE == (SENSE != 8'd0), "SENSE and PRECHARGE disagree");
        if (PRECHARGE)
            check(SENSE_SHAPE, SENSE == 8'd1 << CODE, "sensed entry differs from CODE");
        if (PRECHARGE || SENSE != 8'd0)
            check(SENSE_EXCLUSIVE, SEL == 8'd0 && !OTA_EN, "select or OTA_EN high with the buffer on");
        if (PRECHARGE && last_precharge)
            check(SENSE_MATCH, SENSE == sensed, "sensed entry moved during the precharge");
        if (PRECHARGE)
            sensed = SENSE;
        if (rose && !PRESET)
            check(SENSE_MATCH, SEL == sensed, "selected entry is not the one sensed");
        if (PRECHARGE && !CAL_DONE)
            check(PRESET_PLAIN, presets_done() == 8, "precharge inside the preset phase");
        if (rose && PRESET)
            check(PRESET_PLAIN, presets_done() == 0 ? !ends_with(kinds, "P") : ends_with(kinds, "R-"),
                  "preset entry not joined straight after a break");

        // Order of a code change, as one letter a cycle: S entry charged or
        // settling, R preset, P precharge, - every output low
        if (precharge_start)
            check(CHANGE_ORDER, ends_with(kinds, "S-") || ends_with(kinds, "R-"),
                  "precharge not one break cycle after a select");
        if (rose && !PRESET)
            check(CHANGE_ORDER, (ends_with(kinds, {"S", precharge_pattern()}) ||
                                 ends_with(kinds, {"R", precharge_pattern()})),
                  $sformatf("select after %s", kinds));
        kind  = PRESET ? "R" : SEL != 8'd0 ? "S" : PRECHARGE ? "P" : "-";
        kinds = {kinds, string'(kind)};
        if (kinds.len() > 32)
            kinds = kinds.substr(1, kinds.len() - 1);

        // CODE moves with the first precharge cycle or a preset, never earlier
        if (precharge_start)
            check(CODE_AT_PRECHARGE, last_code == left_code, "CODE moved before the precharge");
        if (CODE != last_code)
            check(CODE_AT_PRECHARGE, precharge_start || (PRESET && rose), "CODE moved outside a precharge start");
        if (SEL != 8'd0)
            left_code = $clog2(SEL);

        // STALE
        if (!CAL_DONE)
            check(STALE_CALIBRATION, !STALE, "STALE high before CAL_DONE");
        check(STALE_MODEL, STALE == stale_expected, "STALE differs from the entry ages");

        ota_high   = OTA_EN ? ota_high + 1 : 0;
        change_due = CAL_DONE && OTA_EN && ota_high >= MIN_REFRESH_CYCLES && CODE_IN != CODE;

        // Calibration done
        if (CAL_DONE && !last_done) begin
            done_at = samples;
            check(CAL_DONE_TIME, preset_start >= 0 && done_at - preset_start == CAL_LATENCY,
                  $sformatf("CAL_DONE %0d cycles after the preset began", done_at - preset_start));
            check(LOCK_ORDER, lock_codes.size() == 8, $sformatf("%0d codes locked", lock_codes.size()));
            foreach (lock_codes[i])
                check(LOCK_ORDER, lock_codes[i] == 7 - i, $sformatf("code %0d locked in place %0d", lock_codes[i], i));
            foreach (preset_visits[i])
                check(PRESET_PHASE, preset_visits[i] == 1, $sformatf("entry %0d preset %0d times", i, preset_visits[i]));
        end
        check(CAL_DONE_STEADY, !(last_done && !CAL_DONE), "CAL_DONE fell without reset");

        last_sel       = SEL;
        last_ota       = OTA_EN;
        last_preset    = PRESET;
        last_done      = CAL_DONE;
        last_code_in   = CODE_IN;
        last_precharge = PRECHARGE;
        last_code      = CODE;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic drive_after_edge(input int cycles = 1);
        repeat (cycles) @(posedge CLK);
        #2;
    endtask

    task automatic wait_done(input string scenario);
        int waited = 0;
        while (!CAL_DONE && waited < CAL_TIMEOUT) begin
            drive_after_edge();
            waited++;
        end
        check(CAL_DONE_TIME, CAL_DONE === 1'b1, {scenario, ": CAL_DONE never rose"});
    endtask

    task automatic expect_selected(input logic [2:0] code, input string scenario);
        check(FOLLOW_CODE_IN, SEL == 8'd1 << code && OTA_EN && CODE == code, {scenario, ": entry not refreshed"});
    endtask

    initial begin
        int          total_failed, total_passed, waited;
        logic [31:0] lcg;

        RST_N     = 1'b0;
        CAL_START = 1'b0;
        CODE_IN   = 3'd3;
        #1;
        clear_history();
        samples  = 0;
        checking = 1'b1;
        note_reset_outputs();

        // Reset and idle
        drive_after_edge(5);
        #3 RST_N = 1'b1;
        repeat (10) begin
            drive_after_edge();
            check(IDLE_QUIET, {CAL_DONE, SEL, PRESET, OTA_EN, SENSE, PRECHARGE, STALE} == '0,
                  "output high before CAL_START");
        end

        // Calibration from a one-cycle start
        CAL_START = 1'b1;
        drive_after_edge();
        CAL_START = 1'b0;
        wait_done("first calibration");

        // Steady code is refreshed
        drive_after_edge(MIN_REFRESH_CYCLES + SETTLE_CYCLES + 40);
        expect_selected(3'd3, "steady code");

        // Code changes every clock, from a fixed-seed generator
        lcg = 32'd1;
        for (int i = 0; i < 600; i++) begin
            lcg     = lcg * 32'd1103515245 + 32'd12345;
            CODE_IN = CODE_IN + 3'd1 + 3'(lcg[18:16] % 7);
            drive_after_edge();
        end
        CODE_IN = 3'd5;
        drive_after_edge(MIN_REFRESH_CYCLES + SETTLE_CYCLES + 10);
        expect_selected(3'd5, "after fast changes");

        // Alternate two codes every clock
        for (int i = 0; i < 200; i++) begin
            CODE_IN = i % 2 ? 3'd1 : 3'd6;
            drive_after_edge();
        end
        CODE_IN = 3'd2;
        drive_after_edge(MIN_REFRESH_CYCLES + SETTLE_CYCLES + 10);
        expect_selected(3'd2, "after alternating codes");

        // CAL_START has no effect in operation
        CAL_START = 1'b1;
        drive_after_edge(3);
        CAL_START = 1'b0;
        drive_after_edge(5);
        check(START_IGNORED, CAL_DONE && !PRESET && SEL == 8'd1 << 2, "CAL_START disturbed operation");

        // Entries left past MAX_AGE_CYCLES, then every entry refreshed in turn
        drive_after_edge(MAX_AGE_CYCLES + 10);
        check(STALE_RISES, STALE, "STALE low with entries unrefreshed");
        for (int step = 1; step <= 8; step++) begin
            CODE_IN = 3'(2 + step);
            waited  = 0;
            while (!(SEL == 8'd1 << CODE_IN && OTA_EN) && waited < 4 * CHANGE_CYCLES) begin
                drive_after_edge();
                waited++;
            end
            drive_after_edge(MIN_REFRESH_CYCLES);
        end
        drive_after_edge(3);
        check(STALE_CLEARS, !STALE && SEL == 8'd1 << 2, "STALE high after every entry was refreshed");

        // Reset in operation, away from a clock edge
        #5 RST_N = 1'b0;
        #1 note_reset_outputs();
        check(RESET_VALUES, {CODE, CAL_DONE, SEL, PRESET, OTA_EN, SENSE, PRECHARGE, STALE} == '0,
              "reset did not clear the outputs at once");
        drive_after_edge(3);
        RST_N = 1'b1;

        // Calibration with CAL_START held, then reset in the lock phase
        CODE_IN   = 3'd0;
        CAL_START = 1'b1;
        drive_after_edge(8 * (PRESET_CYCLES + 1) + 3 * (CHANGE_CYCLES + LOCK_CYCLES) + 7);
        #4 RST_N = 1'b0;
        #1 note_reset_outputs();
        check(RESET_VALUES, {CODE, CAL_DONE, SEL, PRESET, OTA_EN, SENSE, PRECHARGE, STALE} == '0,
              "reset in the lock phase");
        drive_after_edge(2);
        RST_N = 1'b1;
        wait_done("calibration after reset");
        CAL_START = 1'b0;
        drive_after_edge(MIN_REFRESH_CYCLES + 20);
        expect_selected(3'd0, "code 0 after the second calibration");

        drive_after_edge(5);
        checking = 1'b0;

        // Summary
        total_failed = 0;
        total_passed = 0;
        for (int id = 0; id < CHECK_COUNT; id++) begin
            if (evaluations[id] == 0) violations[id]++;
            $display("%-18s %6d evaluated, %4d violations", names[id], evaluations[id], violations[id]);
            if (violations[id] == 0) total_passed++;
            else                     total_failed++;
        end
        $display("failures = %0d", total_failed);
        $display("reset_unknowns = %0d", $countones(reset_unknown_bits));
        $display("%0d passed, %0d failed", total_passed, total_failed);
        $finish(0);
    end

endmodule
