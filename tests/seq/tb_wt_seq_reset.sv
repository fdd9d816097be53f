// Wiltune sequencer reset test

`timescale 1ns/1ps

module tb_wt_seq_reset;

    localparam real PERIOD     = 25.0;
    localparam int  SEED       = 4217;
    localparam int  DROPS      = 600;
    localparam int  MAX_HIGH   = 120;
    localparam int  MAX_LOW    = 4;
    localparam int  MAX_HOLD   = 60;
    localparam int  EDGE_DROPS = 8;
    localparam int  WATCHDOG   = DROPS * (MAX_HIGH + MAX_LOW + 4) + 100;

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
    int  seed;
    int  trim_seed;
    int  drops;
    int  samples;
    int  unknown_outputs;
    int  failures;
    int  total_cycles;
    int  trim_changes;
    int  drops_in_off;
    int  drops_in_bias;
    int  drops_in_ramp;
    int  drops_in_on;
    int  drops_on_edge;
    bit  armed;
    bit  running;

    // 40 MHz clock
    initial CLK = 1'b0;
    always #(PERIOD / 2.0) CLK = ~CLK;

    // Random numbers for EN and for TRIM, from two fixed seeds
    function automatic int pick(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    function automatic int pick_trim(input int count);
        return $unsigned($random(trim_seed)) % count;
    endfunction

    // Random points inside one clock period, to the ps
    function automatic real phase();
        return pick(25000) / 1000.0;
    endfunction

    function automatic real trim_phase();
        return pick_trim(25000) / 1000.0;
    endfunction

    task automatic report(input string what);
        failures = failures + 1;
        if (failures <= 10)
            $display("  FAIL at %0.3f ns: %s (EN %b, BIASEN %b, CODE %b, MUTE %b, READY %b)",
                     $realtime, what, EN, BIASEN, CODE, MUTE, READY);
    endtask

    // Sample the outputs for X and Z
    // The XOR reduction is X when any bit is X or Z. Icarus 13 returns 1 from
    // $isunknown on a concatenation even when every bit is known.
    task automatic sample(input string when);
        samples = samples + 1;
        if ((^{BIASEN, CODE, MUTE, READY}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            if (unknown_outputs <= 10)
                $display("  unknown output %s at %0.3f ns: BIASEN %b, CODE %b, MUTE %b, READY %b",
                         when, $realtime, BIASEN, CODE, MUTE, READY);
        end
    endtask

    task automatic check_off(input string when);
        if (BIASEN !== 1'b0 || CODE !== 6'd0 || MUTE !== 1'b1 || READY !== 1'b0)
            report({"outputs not in OFF ", when});
    endtask

    // Sample 1 ps after every clock edge
    always @(CLK) begin
        if (CLK === 1'b1)
            total_cycles = total_cycles + 1;
        #0.001;
        if (armed) begin
            sample(CLK ? "after a rising edge" : "after a falling edge");
            if (EN === 1'b0)
                check_off("at a clock edge with EN low");
        end
    end

    // Sample 1 ps after every EN fall
    always @(negedge EN) begin
        #0.001;
        if (armed) begin
            sample("after EN fell");
            check_off("1 ps after EN fell");
        end
    end

    // Watchdog
    always @(posedge CLK) begin
        if (total_cycles > WATCHDOG)
            $fatal(1, "watchdog after %0d cycles", WATCHDOG);
    end

    // Change TRIM at random times and phases
    initial begin
        wait (running);
        while (running) begin
            repeat (1 + pick_trim(MAX_HOLD)) @(posedge CLK);
            #(trim_phase());
            TRIM = pick_trim(64);
            trim_changes = trim_changes + 1;
        end
    end

    // Note the state that EN drops out of
    task automatic count_state();
        if (BIASEN !== 1'b1)
            drops_in_off = drops_in_off + 1;
        else if (READY === 1'b1)
            drops_in_on = drops_in_on + 1;
        else if (CODE == 0)
            drops_in_bias = drops_in_bias + 1;
        else
            drops_in_ramp = drops_in_ramp + 1;
    endtask

    // Random run
    initial begin
        seed            = SEED;
        trim_seed       = SEED + 1;
        drops           = 0;
        samples         = 0;
        unknown_outputs = 0;
        failures        = 0;
        total_cycles    = 0;
        trim_changes    = 0;
        drops_in_off    = 0;
        drops_in_bias   = 0;
        drops_in_ramp   = 0;
        drops_in_on     = 0;
        drops_on_edge   = 0;
        armed           = 1'b0;
        running         = 1'b0;

        // Reset from an unknown state
        $display("reset test, seed %0d, %0d drops of EN", SEED, DROPS);
        TRIM = 6'd0;
        EN   = 1'b1;
        #5;
        armed = 1'b1;
        EN    = 1'b0;
        running = 1'b1;

        while (drops < DROPS) begin
            // Hold EN low, then raise it at a random phase
            repeat (1 + pick(MAX_LOW)) @(posedge CLK);
            #(phase());
            EN = 1'b1;

            // Drop EN after a random number of cycles
            // One drop in EDGE_DROPS lands on the rising edge itself, where
            // the asynchronous reset and the clock meet in the same time step.
            repeat (pick(MAX_HIGH + 1)) @(posedge CLK);
            if (pick(EDGE_DROPS) == 0) begin
                @(posedge CLK);
                drops_on_edge = drops_on_edge + 1;
            end else begin
                #(phase());
            end
            count_state();
            EN = 1'b0;
            drops = drops + 1;

            if (drops % 100 == 0)
                $display("drop %0d of %0d, %0d samples, %0d unknown, %0d failures",
                         drops, DROPS, samples, unknown_outputs, failures);
        end

        // Last samples with EN low
        repeat (2) @(posedge CLK);
        #1;
        running = 1'b0;

        // Every state must have seen drops
        $display("drops out of OFF %0d, BIAS %0d, RAMP %0d, ON %0d, on a rising edge %0d",
                 drops_in_off, drops_in_bias, drops_in_ramp, drops_in_on, drops_on_edge);
        if (drops_in_off == 0 || drops_in_bias == 0 || drops_in_ramp == 0 || drops_in_on == 0 || drops_on_edge == 0)
            report("a state or the rising edge saw no drop of EN");
        $display("%0d output samples in %0d cycles with %0d TRIM changes", samples, total_cycles, trim_changes);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
