// Self-checking testbench of ldo_ctrl with A1 modelled as a comparator
`timescale 1ns / 1ps

module ldo_ctrl_tb;

    localparam int SETTLE_CYCLES = 3;
    localparam int PARK_CYCLES   = 2;
    localparam int SOFT_CYCLES   = 6;
    // Cycles with the ramp on besides SOFT at a wake: two of the EN synchroniser and one in IDLE
    localparam int SOFT_EXTRA    = 3;
    localparam int TIMEOUT       = 80;

    logic       clk, en, rst_n, q;
    logic [4:0] trim;
    logic       half, cal, eq, strobe, hold, a2en, preset, ssen, ssbyp, bleed, ready, analog_en;

    ldo_ctrl #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .PARK_CYCLES(PARK_CYCLES),
        .SOFT_CYCLES(SOFT_CYCLES)
    ) dut (
        .clk, .en, .rst_n, .q, .trim, .half, .cal, .eq, .strobe, .hold, .a2en, .preset,
        .ssen, .ssbyp, .bleed, .ready, .analog_en
    );

    int failures = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // Comparator model
    // The offset is in quarter LSB, and Q = 1 when offset - code - 0.5 LSB > 0, read at STROBE.
    int offset_quarters = 0;

    always @(posedge strobe) q <= offset_quarters - 4 * int'(trim) - 2 > 0;
    always @(negedge strobe) q <= 1'b0;

    function automatic int expected_code(input int quarters);
        expected_code = 0;
        for (int c = 0; c < 32; c++)
            if (quarters - 4 * c - 2 > 0) expected_code = c;
    endfunction

    // Event counters
    int strobes = 0, eq_pulses = 0, presets = 0;
    int soft_cycles = 0;

    always @(posedge strobe) strobes++;
    always @(posedge eq) eq_pulses++;
    always @(posedge preset) presets++;

    // Invariants
    always @(posedge clk or negedge clk or posedge ready) begin
        #1;
        if (cal || strobe || eq) check(hold, "pass gate released during calibration");
        if (cal) check(!a2en, "A2 enabled during calibration");
        if (ready) check(!preset && !bleed && !hold && a2en && ssbyp, "READY with a start output left on");
        if (!analog_en) check(hold && !a2en && !ssen && !ready, "analog blocks parked with the gate released");
        if (a2en) check(!bleed, "bleed on with A2 enabled");
    end

    // Park phase
    // A1 must leave calibration powered down, with the ramp emptied and the gate held.
    int parked = 0;

    always @(posedge clk or negedge clk) begin
        #1;
        if (en && rst_n && !analog_en) begin
            parked++;
            check(hold && preset && bleed && !cal && !half && !ssen && !ssbyp && !a2en, "park phase outputs");
        end
    end

    always @(posedge ready) check(presets > 0 && !preset, "READY rose without a PRESET pulse before it");

    // Clock and helpers
    task automatic cycle(input int n = 1);
        repeat (n) begin
            #250 clk = 1'b1;
            #250 clk = 1'b0;
        end
    endtask

    task automatic clear_counters;
        strobes = 0;
        eq_pulses = 0;
        presets = int'(preset);
    endtask

    // Runs the clock until READY, counting the cycles of soft enable (ramp on) in soft_cycles
    task automatic wait_ready(output int cycles);
        cycles = 0;
        soft_cycles = 0;
        while (!ready && cycles < TIMEOUT) begin
            if (ssen && !ssbyp) soft_cycles++;
            cycle();
            cycles++;
        end
        check(ready, "READY never rose");
    endtask

    task automatic check_off(input string where);
        check(hold && !half && !cal && !eq && !strobe && !a2en && !preset && !ssen && !ssbyp &&
              !bleed && !ready && !analog_en, {"outputs not off ", where});
    endtask

    task automatic reset_all;
        en = 1'b0;
        #100 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        #100;
    endtask

    task automatic cold_start(input int quarters, output int cycles);
        offset_quarters = quarters;
        clear_counters();
        parked = 0;
        en = 1'b1;
        #10 check(hold && cal && half && preset && !a2en && analog_en, "cold start outputs");
        wait_ready(cycles);
        check(strobes == 5 && eq_pulses == 5, $sformatf("%0d strobes and %0d EQ pulses", strobes, eq_pulses));
        check(parked == 2 * PARK_CYCLES, $sformatf("parked for %0d half cycles", parked));
        check(soft_cycles == SOFT_CYCLES, $sformatf("cold start's soft enable ran %0d cycles", soft_cycles));
        check(trim == expected_code(quarters),
              $sformatf("offset %0.2f LSB gave code %0d, expected %0d", quarters / 4.0, trim, expected_code(quarters)));
    endtask

    // from reset, a cold start up to the park phase after the search
    task automatic start_to_park(input int quarters, output int cycles);
        reset_all();
        offset_quarters = quarters;
        en = 1'b1;
        #10;
        cycles = 0;
        while (analog_en && cycles < TIMEOUT) begin
            cycle();
            cycles++;
        end
    endtask

    int cycles, kept;

    initial begin
        // Reset with every input defined
        $timeformat(-9, 0, " ns", 0);
        #1;
        clk = 1'b0;
        en = 1'b0;
        rst_n = 1'b0;
        q = 1'b0;
        #10;
        check(!$isunknown({trim, half, cal, eq, strobe, hold, a2en, preset, ssen, ssbyp, bleed, ready,
                            analog_en}),
              "unknown output in reset");
        en = 1'b1;
        #10;
        check(!$isunknown({trim, half, cal, eq, strobe, hold, a2en, preset, ssen, ssbyp, bleed, ready,
                            analog_en}),
              "unknown output in reset with EN high");
        check(hold && !ready, "reset leaves the gate released");
        en = 1'b0;
        #100 rst_n = 1'b1;

        // Every offset from -0.5 to 31.5 LSB
        for (int quarters = -2; quarters <= 126; quarters++) begin
            reset_all();
            cold_start(quarters, cycles);
        end
        $display("cold start to READY = %0d cycles", cycles);

        // Power-down with CLK stopped after READY, then warm wake
        reset_all();
        cold_start(77, cycles);
        kept = trim;
        en = 1'b0;
        #10 check_off("in power-down");
        check(trim == kept, "code lost in power-down");
        #1000 en = 1'b1;
        clear_counters();
        #10 check(!hold && a2en && preset && !bleed && ssen && !ssbyp && !cal && !ready && analog_en,
                  "warm wake outputs with CLK stopped");
        wait_ready(cycles);
        check(soft_cycles == SOFT_CYCLES + SOFT_EXTRA,
              $sformatf("warm wake's soft enable ran %0d cycles", soft_cycles));
        check(strobes == 0, "search ran at a warm wake");
        check(trim == kept, "code changed at a warm wake");
        $display("warm wake to READY = %0d cycles", cycles);

        // EN low mid-search with CLK stopped
        reset_all();
        offset_quarters = 50;
        clear_counters();
        en = 1'b1;
        while (strobes < 3) cycle();
        en = 1'b0;
        #10 check_off("after EN fell mid-search");
        #1000 en = 1'b1;
        #10 check(hold && cal && !strobe && !eq, "search resumed with CLK stopped");
        #1000 check(hold, "gate released with CLK stopped mid-search");
        clear_counters();
        wait_ready(cycles);
        check(strobes == 5, "search did not restart from the MSB");
        check(trim == expected_code(50), "wrong code after a restarted search");

        // EN low during the first soft enable
        reset_all();
        offset_quarters = 30;
        en = 1'b1;
        cycles = 0;
        while (!a2en && cycles < TIMEOUT) begin
            cycle();
            cycles++;
        end
        cycle(3);
        en = 1'b0;
        cycle(2);
        clear_counters();
        en = 1'b1;
        #10 check(!hold && !cal && ssen && !ssbyp && preset, "soft enable outputs after an interrupted soft enable");
        wait_ready(cycles);
        check(strobes == 0, "search ran with a valid code");
        check(soft_cycles == SOFT_CYCLES + SOFT_EXTRA, $sformatf("soft enable ran %0d cycles", soft_cycles));

        // EN low in the park phase, then a wake: the code is kept and no search runs
        start_to_park(66, cycles);
        check(!analog_en && !cal && hold, "no park phase after the search");
        cycle();
        en = 1'b0;
        #10 check_off("after EN fell in the park phase");
        check(trim == expected_code(66), "code lost when EN fell in the park phase");
        #1000 en = 1'b1;
        clear_counters();
        #10 check(analog_en && !hold && ssen && !ssbyp && !cal && !bleed, "wake after an interrupted park phase");
        wait_ready(cycles);
        check(strobes == 0, "search ran after an interrupted park phase");
        check(trim == expected_code(66), "code changed after an interrupted park phase");

        // CLK stopped in the park phase: the analog blocks stay parked and the gate held
        start_to_park(12, cycles);
        #5000 check(!analog_en && hold && !a2en && !ssen && !ready, "park phase left with CLK stopped");
        clear_counters();
        wait_ready(cycles);
        check(strobes == 0 && trim == expected_code(12), "sequence after a stopped clock in the park phase");

        // RST_N low mid-search
        reset_all();
        offset_quarters = 101;
        clear_counters();
        en = 1'b1;
        while (strobes < 2) cycle();
        rst_n = 1'b0;
        #10 check(hold && trim == 0 && !ready, "RST_N mid-search");
        cycle(2);
        check(hold, "gate released under RST_N");
        rst_n = 1'b1;
        clear_counters();
        wait_ready(cycles);
        check(strobes == 5 && trim == expected_code(101), "search after RST_N");

        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "ldo_ctrl testbench failed");
        $finish;
    end

endmodule
