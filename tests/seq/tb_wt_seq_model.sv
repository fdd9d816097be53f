// Wiltune sequencer and filter model testbench

`timescale 1ns/1fs

module tb_wt_seq_model;

    localparam real PERIOD       = 25.0;
    localparam real CLOCK_OFFSET = 0.01;
    localparam int  SYNC_EDGES   = 2;
    localparam int  BIAS_EDGES   = 16;
    localparam int  RAMP_START   = SYNC_EDGES + BIAS_EDGES + 1;
    localparam int  WATCHDOG     = 3000;

    // Input tone and trimmed gain
    localparam real TONE        = 1.0e-3;
    localparam real GAIN_DB     = 8.713;
    localparam real GAIN_TOL_DB = 0.1;
    localparam real SETTLE_NS   = 300.0;
    localparam real WATCH_NS    = 600.0;

    // Fitted by python3 benches/model.py on the extracted core at tt, 2026-12-23, where the
    // trim code was 31; the cases place that trimmed filter at code 30
    localparam real FC             = 2.44e9;
    localparam real STEP_NS        = 0.02;
    localparam real GM_RE          = -0.00439235;
    localparam real GM_IM          = 0.000473583;
    localparam real GM_C3          = -2.72544;
    localparam real F1             = 2.43536e+09;
    localparam real Q1             = 46.0694;
    localparam real R1             = 2161.52;
    localparam real F2             = 2.4306e+09;
    localparam real Q2             = 46.4076;
    localparam real R2             = 2175.38;
    localparam real K              = 0.0264268;
    localparam int  MODEL_TRIM     = 30;
    localparam real G1_SLOPE_BELOW = 2.92784e-05;
    localparam real G1_SLOPE_ABOVE = 2.53026e-05;
    localparam real G2_SLOPE_BELOW = 2.9301e-05;
    localparam real G2_SLOPE_ABOVE = 2.53244e-05;
    localparam real PAIR1_A3       = 0.00841533;
    localparam real PAIR2_A3       = 0.00841533;
    localparam real AB_RE          = 0.571982;
    localparam real AB_IM          = -0.0953767;
    localparam real BUF_C3         = -0.121893;
    localparam real MUTE_GAIN      = 0.535186;

    logic       EN;
    logic       CLK;
    logic [5:0] TRIM;
    logic       BIASEN;
    logic [5:0] CODE;
    logic       MUTE;
    logic       READY;
    real        out_re;
    real        out_im;
    real        unmuted_re;
    real        unmuted_im;

    wt_seq dut (
        .EN     (EN),
        .CLK    (CLK),
        .TRIM   (TRIM),
        .BIASEN (BIASEN),
        .CODE   (CODE),
        .MUTE   (MUTE),
        .READY  (READY)
    );

    // Same parameters for both filter copies
`define FILTER_PARAMETERS \
        .FC(FC), .STEP_NS(STEP_NS), .GM_RE(GM_RE), .GM_IM(GM_IM), .GM_C3(GM_C3), \
        .F1(F1), .Q1(Q1), .R1(R1), .F2(F2), .Q2(Q2), .R2(R2), .K(K), .TRIM(MODEL_TRIM), \
        .G1_SLOPE_BELOW(G1_SLOPE_BELOW), .G1_SLOPE_ABOVE(G1_SLOPE_ABOVE), \
        .G2_SLOPE_BELOW(G2_SLOPE_BELOW), .G2_SLOPE_ABOVE(G2_SLOPE_ABOVE), \
        .PAIR1_A3(PAIR1_A3), .PAIR2_A3(PAIR2_A3), .AB_RE(AB_RE), .AB_IM(AB_IM), \
        .BUF_C3(BUF_C3), .MUTE_GAIN(MUTE_GAIN)

    // Filter driven by the sequencer
    wt_filter_model #(
        `FILTER_PARAMETERS
    ) filter (
        .in_re  (TONE),
        .in_im  (0.0),
        .biasen (BIASEN),
        .mute   (MUTE),
        .code   (CODE),
        .out_re (out_re),
        .out_im (out_im)
    );

    // Unmuted copy as the reference for the mute
    wt_filter_model #(
        `FILTER_PARAMETERS
    ) unmuted (
        .in_re  (TONE),
        .in_im  (0.0),
        .biasen (BIASEN),
        .mute   (1'b0),
        .code   (CODE),
        .out_re (unmuted_re),
        .out_im (unmuted_im)
    );

    // Bookkeeping
    int  checks;
    int  failures;
    int  passed;
    int  failed;
    int  case_errors;
    int  edges;
    int  total_cycles;
    int  ready_edge;
    int  biasen_edge;
    int  first_move_edge;
    int  peak_code;
    int  trim_bound;
    int  prev_code;
    int  prev_target;
    bit  armed;
    bit  reached;
    bit  have_sample;
    bit  prev_ready;
    real release_time;
    real code_time;
    real last_output_change;
    real settle_ns;
    real final_gain_db;
    logic [5:0] target_model;

    // 40 MHz clock
    // Start the clock 10 ps late so that no edge or sample falls on a step of
    // the model, which would otherwise race the sequencer for CODE and MUTE.
    initial begin
        CLK = 1'b0;
        #(CLOCK_OFFSET);
        forever #(PERIOD / 2.0) CLK = ~CLK;
    end

    // Reference trim register
    always @(posedge CLK or negedge EN) begin
        if (!EN)
            target_model <= 6'd0;
        else
            target_model <= TRIM;
    end

    // Edge count since enable
    always @(posedge EN) edges = 0;
    always @(posedge CLK) begin
        total_cycles = total_cycles + 1;
        if (EN === 1'b1)
            edges = edges + 1;
    end

    // Output change times
    always @(BIASEN or CODE or MUTE or READY) last_output_change = $realtime;
    always @(negedge MUTE) release_time = $realtime;
    always @(CODE) code_time = $realtime;

    // Forget the previous sample on every reset
    always @(negedge EN) have_sample = 1'b0;

    function automatic int step_toward(int code, int target);
        if (code < target)
            return code + 1;
        else if (code > target)
            return code - 1;
        else
            return code;
    endfunction

    function automatic real magnitude(input real re, input real im);
        return $sqrt(re * re + im * im);
    endfunction

    function automatic real gain_db();
        return 20.0 * $log10(magnitude(out_re, out_im) / TONE);
    endfunction

    task automatic fail(input string what);
        failures = failures + 1;
        case_errors = case_errors + 1;
        if (case_errors <= 10)
            $display("  FAIL at %0.3f ns, edge %0d: %s (EN %b, BIASEN %b, CODE %0d, MUTE %b, READY %b, TRIM %0d)",
                     $realtime, edges, what, EN, BIASEN, CODE, MUTE, READY, TRIM);
    endtask

    task automatic expect_true(input bit ok, input string what);
        checks = checks + 1;
        if (!ok)
            fail(what);
    endtask

    task automatic expect_int(input string what, input int got, input int want);
        expect_true(got == want, $sformatf("%s is %0d, expected %0d", what, got, want));
    endtask

    // Stop on an unknown output
    // The XOR reduction is X when any bit is X or Z. Icarus 13 returns 1 from
    // $isunknown on a concatenation even when every bit is known.
    task automatic check_known();
        checks = checks + 1;
        if ((^{BIASEN, CODE, MUTE, READY}) === 1'bx) begin
            fail("an output is X or Z");
            $fatal(1, "unknown sequencer output at %0.3f ns: BIASEN %b, CODE %b, MUTE %b, READY %b",
                   $realtime, BIASEN, CODE, MUTE, READY);
        end
    endtask

    task automatic check_off(input string when);
        expect_true(BIASEN === 1'b0 && CODE === 6'd0 && MUTE === 1'b1 && READY === 1'b0,
                    {"outputs not in OFF ", when});
    endtask

    // Compare the model output with the unmuted copy
    // The scale follows the model's own biasen and mute inputs: zero without
    // bias, MUTE_GAIN while muted and one once released.
    task automatic check_model();
        real scale;
        real error;
        real reference;

        expect_true(out_re == out_re && out_im == out_im && unmuted_re == unmuted_re && unmuted_im == unmuted_im,
                    "model output is not a number");
        if (filter.biasen !== 1'b1)
            scale = 0.0;
        else if (filter.mute === 1'b1)
            scale = MUTE_GAIN;
        else
            scale = 1.0;
        reference = magnitude(unmuted_re, unmuted_im);
        error = magnitude(out_re - scale * unmuted_re, out_im - scale * unmuted_im);
        expect_true(error <= 1.0e-9 * reference + 1.0e-15,
                    $sformatf("model output %0.4g V is not %0.4g times the unmuted %0.4g V",
                              magnitude(out_re, out_im), scale, reference));
    endtask

    // Check every cycle
    // Sample 1 ns after the rising edge, while the bench only drives on the
    // falling edge, so that TRIM, the outputs and the model are all settled.
    // The case tasks look 2 ns after the edge to see what this block recorded.
    always @(posedge CLK) begin
        #1;
        if (armed) begin
            check_known();
            check_model();

            if (EN !== 1'b1) begin
                check_off("while EN is low");
                prev_code   = 0;
                prev_target = 0;
                prev_ready  = 1'b0;
                have_sample = 1'b1;
            end else begin
                expect_true(READY === ~MUTE, "READY is not the inverse of MUTE");
                expect_true(CODE <= trim_bound, $sformatf("CODE passed the larger trim %0d", trim_bound));
                expect_true(filter.mute === 1'b1 || reached,
                            "model unmuted before CODE equalled the registered TRIM");

                if (have_sample) begin
                    expect_true(CODE <= prev_code + 1 && CODE + 1 >= prev_code,
                                $sformatf("CODE moved from %0d by more than one LSB", prev_code));
                    expect_true(!((prev_code == 63 && CODE == 0) || (prev_code == 0 && CODE == 63)),
                                "CODE wrapped");
                    expect_true(!prev_ready || MUTE === 1'b0, "muted again while enabled");

                    if (edges < SYNC_EDGES + 1)
                        expect_true(BIASEN === 1'b0, "BIASEN before the synchroniser delay");
                    else
                        expect_true(BIASEN === 1'b1, "BIASEN low after the synchroniser delay");

                    if (edges < RAMP_START) begin
                        expect_true(CODE == 0 && MUTE === 1'b1, "CODE moved or mute released during the bias wait");
                    end else if (prev_ready || prev_code != prev_target) begin
                        expect_true(CODE == step_toward(prev_code, prev_target),
                                    $sformatf("CODE did not step from %0d toward %0d", prev_code, prev_target));
                        expect_true(prev_ready || MUTE === 1'b1, "unmuted while CODE differed from the target");
                    end else begin
                        expect_true(CODE == prev_code && MUTE === 1'b0,
                                    "no unmute one cycle after CODE reached the target");
                    end
                end

                if (CODE == target_model)
                    reached = 1'b1;
                if (BIASEN === 1'b1 && biasen_edge < 0)
                    biasen_edge = edges;
                if (CODE != 0 && first_move_edge < 0)
                    first_move_edge = edges;
                if (READY === 1'b1 && ready_edge < 0)
                    ready_edge = edges;
                if (CODE > peak_code)
                    peak_code = CODE;

                prev_code   = CODE;
                prev_target = target_model;
                prev_ready  = READY;
                have_sample = 1'b1;
            end
        end
    end

    // Watchdog
    always @(posedge CLK) begin
        if (total_cycles > WATCHDOG)
            $fatal(1, "watchdog after %0d cycles", WATCHDOG);
    end

    task automatic start_case();
        case_errors = 0;
    endtask

    task automatic end_case(input string name, input string figures);
        if (case_errors == 0) begin
            passed = passed + 1;
            $display("%s: pass (%s)", name, figures);
        end else begin
            failed = failed + 1;
            $display("%s: FAIL with %0d errors (%s)", name, case_errors, figures);
        end
    endtask

    task automatic set_trim(input int value);
        TRIM = value[5:0];
        if (value > trim_bound)
            trim_bound = value;
    endtask

    // Raise EN half a cycle before a rising edge
    task automatic enable(input int trim);
        @(negedge CLK);
        set_trim(trim);
        trim_bound      = trim;
        reached         = 1'b0;
        ready_edge      = -1;
        biasen_edge     = -1;
        first_move_edge = -1;
        peak_code       = 0;
        prev_ready      = 1'b0;
        EN = 1'b1;
    endtask

    // Drop EN and check that the outputs follow before any clock edge
    task automatic disable_now();
        real drop_time;
        int  cycles_before;
        cycles_before = total_cycles;
        drop_time     = $realtime;
        EN            = 1'b0;
        #0.001;
        check_known();
        check_off("1 ps after EN fell");
        expect_true(last_output_change == drop_time,
                    $sformatf("outputs changed at %0.3f ns, EN fell at %0.3f ns", last_output_change, drop_time));
        expect_true(total_cycles == cycles_before, "a clock edge passed before the outputs reset");
    endtask

    task automatic disable_at_edge();
        @(negedge CLK);
        disable_now();
        repeat (3) @(negedge CLK);
    endtask

    task automatic wait_code(input int value, input int limit);
        int count;
        count = 0;
        while (CODE != value && count < limit) begin
            @(posedge CLK);
            #2;
            count = count + 1;
        end
        expect_true(CODE == value, $sformatf("CODE never reached %0d within %0d cycles", value, limit));
    endtask

    task automatic wait_ready(input int limit);
        int count;
        count = 0;
        while (READY !== 1'b1 && count < limit) begin
            @(posedge CLK);
            #2;
            count = count + 1;
        end
        expect_true(READY === 1'b1, $sformatf("READY not asserted within %0d cycles", limit));
    endtask

    task automatic hold_cycles(input int count);
        repeat (count) @(posedge CLK);
        #2;
    endtask

    task automatic expect_final(input int want);
        expect_int("final CODE", CODE, want);
        expect_int("final CODE against the registered TRIM", CODE, target_model);
    endtask

    // Watch the model gain from a start time
    // Sample every nanosecond for WATCH_NS and take the settling time from the
    // last sample outside the band, so a late excursion is not missed.
    task automatic watch_gain(input real start);
        real last_outside;
        real gain;
        last_outside = start;
        while ($realtime < start + WATCH_NS) begin
            #1;
            check_model();
            gain = gain_db();
            if (gain > GAIN_DB + GAIN_TOL_DB || gain < GAIN_DB - GAIN_TOL_DB)
                last_outside = $realtime;
        end
        settle_ns     = last_outside - start;
        final_gain_db = gain_db();
        expect_true(settle_ns <= SETTLE_NS,
                    $sformatf("gain still outside %0.3f +/- %0.1f dB %0.1f ns after the start",
                              GAIN_DB, GAIN_TOL_DB, settle_ns));
        expect_true(MUTE === 1'b0 && filter.mute === 1'b0, "model muted while its gain was watched");
    endtask

    function automatic string gain_figures();
        return $sformatf("gain %0.3f dB, within %0.1f dB after %0.0f ns", final_gain_db, GAIN_TOL_DB, settle_ns);
    endfunction

    // Test sequence
    initial begin
        checks             = 0;
        failures           = 0;
        passed             = 0;
        failed             = 0;
        total_cycles       = 0;
        edges              = 0;
        armed              = 1'b0;
        have_sample        = 1'b0;
        trim_bound         = 0;
        last_output_change = 0.0;
        release_time       = 0.0;
        code_time          = 0.0;

        // Reset from an unknown state before the first model step
        start_case();
        EN   = 1'b1;
        TRIM = 6'd0;
        #0.005;
        armed = 1'b1;
        disable_now();
        hold_cycles(4);
        end_case("reset from unknown state", "outputs known and OFF 1 ps after EN fell");

        // Case 1
        start_case();
        enable(40);
        wait_code(35, 100);
        @(negedge CLK);
        set_trim(34);
        wait_ready(100);
        expect_int("ready edge", ready_edge, 57);
        expect_int("peak CODE", peak_code, 36);
        hold_cycles(5);
        expect_final(34);
        end_case("case 1, TRIM 40 lowered to 34 at CODE 35",
                 $sformatf("peak %0d, READY at edge %0d, CODE %0d", peak_code, ready_edge, CODE));
        disable_at_edge();

        // Case 2
        start_case();
        enable(20);
        wait_code(10, 100);
        @(negedge CLK);
        set_trim(45);
        wait_ready(100);
        expect_int("ready edge", ready_edge, 64);
        hold_cycles(5);
        expect_final(45);
        end_case("case 2, TRIM 20 raised to 45 at CODE 10",
                 $sformatf("peak %0d, READY at edge %0d, CODE %0d", peak_code, ready_edge, CODE));
        disable_at_edge();

        // Case 3a
        start_case();
        enable(20);
        wait_code(19, 100);
        @(negedge CLK);
        set_trim(23);
        wait_ready(100);
        expect_int("ready edge", ready_edge, 42);
        hold_cycles(5);
        expect_final(23);
        end_case("case 3a, TRIM 20 raised to 23 at CODE 19",
                 $sformatf("peak %0d, READY at edge %0d, CODE %0d", peak_code, ready_edge, CODE));
        disable_at_edge();

        // Case 3b
        start_case();
        enable(20);
        wait_code(19, 100);
        @(negedge CLK);
        set_trim(18);
        wait_ready(100);
        expect_int("ready edge", ready_edge, 41);
        expect_int("peak CODE", peak_code, 20);
        hold_cycles(5);
        expect_final(18);
        end_case("case 3b, TRIM 20 lowered to 18 at CODE 19",
                 $sformatf("peak %0d, READY at edge %0d, CODE %0d", peak_code, ready_edge, CODE));
        disable_at_edge();

        // Case 3c
        // TRIM moves in the cycle in which CODE equals it, so the unmute
        // decision still sees the old target and ON then follows the new one.
        start_case();
        enable(20);
        wait_code(20, 100);
        @(negedge CLK);
        set_trim(23);
        wait_ready(100);
        expect_int("ready edge", ready_edge, 39);
        hold_cycles(6);
        expect_final(23);
        end_case("case 3c, TRIM 20 raised to 23 at CODE 20",
                 $sformatf("READY at edge %0d, CODE %0d", ready_edge, CODE));
        disable_at_edge();

        // Case 4a
        start_case();
        enable(0);
        wait_ready(100);
        expect_int("BIASEN edge", biasen_edge, SYNC_EDGES + 1);
        expect_int("ready edge", ready_edge, RAMP_START);
        hold_cycles(5);
        expect_final(0);
        end_case("case 4a, TRIM 0",
                 $sformatf("BIASEN at edge %0d, READY at edge %0d, CODE %0d", biasen_edge, ready_edge, CODE));
        disable_at_edge();

        // Case 4b
        // The model's tanks oscillate at code 63, where their net conductance
        // is negative, so only the sequencing and the mute ratio are checked.
        start_case();
        enable(63);
        wait_ready(100);
        expect_int("BIASEN edge", biasen_edge, SYNC_EDGES + 1);
        expect_int("first CODE step edge", first_move_edge, RAMP_START);
        expect_int("ready edge", ready_edge, 82);
        hold_cycles(20);
        expect_final(63);
        end_case("case 4b, TRIM 63",
                 $sformatf("BIASEN at edge %0d, first step at edge %0d, READY at edge %0d, CODE %0d",
                           biasen_edge, first_move_edge, ready_edge, CODE));
        disable_at_edge();

        // Case 5
        start_case();
        enable(30);
        wait_code(12, 100);
        #7;
        disable_now();
        hold_cycles(5);
        check_off("after 5 cycles with EN low");
        enable(30);
        wait_ready(100);
        expect_int("ready edge", ready_edge, RAMP_START + 30);
        watch_gain(release_time);
        expect_final(30);
        end_case("case 5, EN dropped at CODE 12, then a second wake-up",
                 $sformatf("READY at edge %0d, CODE %0d, %s", ready_edge, CODE, gain_figures()));
        disable_at_edge();

        // Case 6
        start_case();
        enable(45);
        wait_ready(100);
        @(negedge CLK);
        set_trim(38);
        hold_cycles(8);
        expect_int("CODE 8 cycles after TRIM 38", CODE, 38);
        @(negedge CLK);
        set_trim(63);
        hold_cycles(10);
        expect_int("CODE 10 cycles after TRIM 63", CODE, 47);
        @(negedge CLK);
        set_trim(0);
        hold_cycles(49);
        expect_int("CODE 49 cycles after TRIM 0", CODE, 0);
        hold_cycles(5);
        expect_final(0);
        expect_true(MUTE === 1'b0 && READY === 1'b1, "not unmuted at the end of ON tracking");
        end_case("case 6, TRIM 45 to 38, 63 and 0 while ON",
                 $sformatf("READY at edge %0d, CODE %0d, MUTE %b", ready_edge, CODE, MUTE));
        disable_at_edge();

        // Case 7
        start_case();
        enable(30);
        wait_ready(100);
        expect_int("BIASEN edge", biasen_edge, SYNC_EDGES + 1);
        expect_int("first CODE step edge", first_move_edge, RAMP_START);
        expect_int("ready edge", ready_edge, RAMP_START + 30);
        watch_gain(release_time);
        expect_final(30);
        end_case("case 7, TRIM 30",
                 $sformatf("READY at edge %0d, CODE %0d, %s", ready_edge, CODE, gain_figures()));
        disable_at_edge();

        // Case 8
        start_case();
        enable(40);
        wait_code(35, 100);
        @(negedge CLK);
        set_trim(30);
        wait_ready(100);
        expect_int("ready edge", ready_edge, 61);
        expect_int("peak CODE", peak_code, 36);
        watch_gain(release_time);
        expect_final(30);
        end_case("case 8, TRIM 40 lowered to 30 at CODE 35",
                 $sformatf("peak %0d, READY at edge %0d, CODE %0d, %s", peak_code, ready_edge, CODE, gain_figures()));
        disable_at_edge();

        // Case 9
        start_case();
        enable(20);
        wait_code(10, 100);
        @(negedge CLK);
        set_trim(30);
        wait_ready(100);
        expect_int("ready edge", ready_edge, RAMP_START + 30);
        watch_gain(release_time);
        expect_final(30);
        end_case("case 9, TRIM 20 raised to 30 at CODE 10",
                 $sformatf("READY at edge %0d, CODE %0d, %s", ready_edge, CODE, gain_figures()));
        disable_at_edge();

        // Case 10
        // Released at CODE 29 on the old target, then one step to 30 in ON.
        start_case();
        enable(29);
        wait_code(29, 100);
        @(negedge CLK);
        set_trim(30);
        wait_ready(100);
        expect_int("ready edge", ready_edge, RAMP_START + 29);
        watch_gain(release_time);
        expect_final(30);
        end_case("case 10, TRIM 29 raised to 30 at CODE 29",
                 $sformatf("READY at edge %0d, CODE %0d, %s", ready_edge, CODE, gain_figures()));
        disable_at_edge();

        // Case 11
        start_case();
        enable(31);
        wait_code(30, 100);
        @(negedge CLK);
        set_trim(30);
        wait_ready(100);
        expect_int("ready edge", ready_edge, 51);
        expect_int("peak CODE", peak_code, 31);
        watch_gain(release_time);
        expect_final(30);
        end_case("case 11, TRIM 31 lowered to 30 at CODE 30",
                 $sformatf("peak %0d, READY at edge %0d, CODE %0d, %s", peak_code, ready_edge, CODE, gain_figures()));
        disable_at_edge();

        // Case 12
        start_case();
        enable(30);
        wait_ready(100);
        @(negedge CLK);
        set_trim(27);
        hold_cycles(5);
        expect_int("CODE 5 cycles after TRIM 27", CODE, 27);
        @(negedge CLK);
        set_trim(30);
        wait_code(30, 10);
        watch_gain(code_time);
        expect_final(30);
        end_case("case 12, TRIM 30 to 27 and back while ON",
                 $sformatf("READY at edge %0d, CODE %0d, %s", ready_edge, CODE, gain_figures()));
        disable_at_edge();

        // Summary
        $display("%0d checks run in %0d cases, %0d cases passed, %0d failed", checks, passed + failed, passed, failed);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
