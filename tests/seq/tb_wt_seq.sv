// Wiltune sequencer testbench

`timescale 1ns/1ps

module tb_wt_seq;

    localparam real PERIOD     = 25.0;
    localparam int  SYNC_EDGES = 2;
    localparam int  BIAS_EDGES = 16;
    localparam int  RAMP_START = SYNC_EDGES + BIAS_EDGES + 1;
    localparam int  WATCHDOG   = 4000;

    logic       EN;
    logic       CLK;
    logic [5:0] TRIM;
    logic       BIASEN;
    logic [5:0] CODE;
    logic       MUTE;
    logic       READY;

    wt_seq dut (
        .EN     (EN),
        .CLK    (CLK),
        .TRIM   (TRIM),
        .BIASEN (BIASEN),
        .CODE   (CODE),
        .MUTE   (MUTE),
        .READY  (READY)
    );

    // Bookkeeping
    int  passed;
    int  failed;
    int  failures;
    int  case_errors;
    int  edges;
    int  ready_edge;
    int  biasen_edge;
    int  first_move_edge;
    int  peak_code;
    int  trim_bound;
    int  total_cycles;
    bit  armed;
    bit  reached;
    bit  have_sample;
    bit  prev_ready;
    int  prev_code;
    int  prev_target;
    real last_output_change;
    logic [8:0] unknown_bits;
    logic [5:0] target_model;

    // 40 MHz clock
    initial CLK = 1'b0;
    always #(PERIOD / 2.0) CLK = ~CLK;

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

    // Output change time
    always @(BIASEN or CODE or MUTE or READY) last_output_change = $realtime;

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

    task automatic fail(input string what);
        failures = failures + 1;
        case_errors = case_errors + 1;
        if (case_errors <= 10)
            $display("  FAIL at %0.3f ns, edge %0d: %s (EN=%b BIASEN=%b CODE=%0d MUTE=%b READY=%b TRIM=%0d)",
                     $realtime, edges, what, EN, BIASEN, CODE, MUTE, READY, TRIM);
    endtask

    task automatic check_known();
        logic [8:0] bits;
        bits = {BIASEN, CODE, MUTE, READY};
        for (int i = 0; i < 9; i++) begin
            if (bits[i] === 1'bx || bits[i] === 1'bz) begin
                if (!unknown_bits[i])
                    fail($sformatf("output bit %0d is %b", i, bits[i]));
                unknown_bits[i] = 1'b1;
            end
        end
    endtask

    task automatic check_off(input string when);
        if (BIASEN !== 1'b0 || CODE !== 6'd0 || MUTE !== 1'b1 || READY !== 1'b0)
            fail({"outputs not in OFF ", when});
    endtask

    // Check every cycle
    // Sample 1 ns after the rising edge, while the bench only drives on the
    // falling edge, so that TRIM and the outputs are both settled. The case
    // tasks look 2 ns after the edge to see what this block recorded.
    always @(posedge CLK) begin
        #1;
        if (armed) begin
            check_known();

            if (EN !== 1'b1) begin
                check_off("while EN is low");
                prev_code   = 0;
                prev_target = 0;
                prev_ready  = 1'b0;
                have_sample = 1'b1;
            end else begin
                if (READY !== ~MUTE)
                    fail("READY is not the inverse of MUTE");

                if (CODE > trim_bound)
                    fail($sformatf("CODE passed the larger trim %0d", trim_bound));

                if (MUTE === 1'b0 && !reached)
                    fail("unmuted before CODE equalled TRIM");

                if (have_sample) begin
                    if (CODE > prev_code + 1 || CODE + 1 < prev_code)
                        fail($sformatf("CODE moved from %0d by more than one LSB", prev_code));

                    if ((prev_code == 63 && CODE == 0) || (prev_code == 0 && CODE == 63))
                        fail("CODE wrapped");

                    if (prev_ready && MUTE !== 1'b0)
                        fail("muted again while enabled");

                    if (edges < SYNC_EDGES + 1 && BIASEN !== 1'b0)
                        fail("BIASEN before the synchroniser delay");

                    if (edges >= SYNC_EDGES + 1 && BIASEN !== 1'b1)
                        fail("BIASEN low after the synchroniser delay");

                    if (edges < RAMP_START) begin
                        if (CODE != 0 || MUTE !== 1'b1)
                            fail("CODE moved or mute released during the bias wait");
                    end else if (prev_ready || prev_code != prev_target) begin
                        if (CODE != step_toward(prev_code, prev_target))
                            fail($sformatf("CODE did not step from %0d toward %0d", prev_code, prev_target));
                        if (!prev_ready && MUTE !== 1'b1)
                            fail("unmuted while CODE differed from the target");
                    end else begin
                        if (CODE != prev_code || MUTE !== 1'b0)
                            fail("no unmute one cycle after CODE reached the target");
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
        if (total_cycles > WATCHDOG) begin
            $display("  FAIL: watchdog after %0d cycles", WATCHDOG);
            failures = failures + 1;
            failed = failed + 1;
            $display("%0d passed, %0d failed", passed, failed);
            $stop(0);
        end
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

    task automatic expect_int(input string what, input int got, input int want);
        if (got != want)
            fail($sformatf("%s is %0d, expected %0d", what, got, want));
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

    task automatic disable_at_edge();
        @(negedge CLK);
        EN = 1'b0;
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
        if (CODE != value)
            fail($sformatf("CODE never reached %0d within %0d cycles", value, limit));
    endtask

    task automatic wait_ready(input int limit);
        int count;
        count = 0;
        while (READY !== 1'b1 && count < limit) begin
            @(posedge CLK);
            #2;
            count = count + 1;
        end
        if (READY !== 1'b1)
            fail($sformatf("READY not asserted within %0d cycles", limit));
    endtask

    task automatic hold_cycles(input int count);
        repeat (count) @(posedge CLK);
        #2;
    endtask

    // Test sequence
    initial begin
        passed             = 0;
        failed             = 0;
        failures           = 0;
        total_cycles       = 0;
        edges              = 0;
        armed              = 1'b0;
        have_sample        = 1'b0;
        unknown_bits       = '0;
        trim_bound         = 0;
        last_output_change = 0.0;

        // Reset from an unknown state
        start_case();
        EN   = 1'b1;
        TRIM = 6'd0;
        #5;
        EN    = 1'b0;
        armed = 1'b1;
        #0.001;
        check_known();
        check_off("right after EN fell");
        hold_cycles(4);
        end_case("reset from unknown state", $sformatf("%0d unknown output bits", $countones(unknown_bits)));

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
        expect_int("final CODE", CODE, 34);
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
        expect_int("final CODE", CODE, 45);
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
        expect_int("final CODE", CODE, 23);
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
        expect_int("final CODE", CODE, 18);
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
        expect_int("final CODE", CODE, 23);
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
        expect_int("final CODE", CODE, 0);
        end_case("case 4a, TRIM 0",
                 $sformatf("BIASEN at edge %0d, READY at edge %0d, CODE %0d", biasen_edge, ready_edge, CODE));
        disable_at_edge();

        // Case 4b
        // EN rises half a period before edge 1, so READY at edge 82 is
        // 2037.5 ns after EN.
        start_case();
        enable(63);
        wait_ready(100);
        expect_int("BIASEN edge", biasen_edge, SYNC_EDGES + 1);
        expect_int("first CODE step edge", first_move_edge, RAMP_START);
        expect_int("ready edge", ready_edge, 82);
        hold_cycles(20);
        expect_int("final CODE", CODE, 63);
        end_case("case 4b, TRIM 63",
                 $sformatf("BIASEN at edge %0d, first step at edge %0d, READY at edge %0d (%0.1f ns), CODE %0d",
                           biasen_edge, first_move_edge, ready_edge,
                           PERIOD / 2.0 + (ready_edge - 1) * PERIOD, CODE));
        disable_at_edge();

        // Case 5
        start_case();
        enable(30);
        wait_code(12, 100);
        begin : drop_enable
            real drop_time;
            int  edges_before;
            #7;
            edges_before = total_cycles;
            drop_time    = $realtime;
            EN           = 1'b0;
            #0.001;
            check_off("1 ps after EN fell");
            if (last_output_change != drop_time)
                fail($sformatf("outputs changed at %0.3f ns, EN fell at %0.3f ns", last_output_change, drop_time));
            if (total_cycles != edges_before)
                fail("a clock edge passed before the outputs reset");
        end
        hold_cycles(5);
        check_off("after 5 cycles with EN low");
        @(negedge CLK);
        enable(30);
        wait_ready(100);
        expect_int("ready edge", ready_edge, RAMP_START + 30);
        hold_cycles(5);
        expect_int("final CODE", CODE, 30);
        end_case("case 5, EN dropped at CODE 12, then a second wake-up",
                 $sformatf("READY at edge %0d, CODE %0d", ready_edge, CODE));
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
        expect_int("final CODE", CODE, 0);
        if (MUTE !== 1'b0 || READY !== 1'b1)
            fail("not unmuted at the end of ON tracking");
        end_case("case 6, TRIM 45 to 38, 63 and 0 while ON",
                 $sformatf("READY at edge %0d, CODE %0d, MUTE %b", ready_edge, CODE, MUTE));
        disable_at_edge();

        // Summary
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_bits));
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0 || failures != 0)
            $stop(0);
        $finish(0);
    end

endmodule
