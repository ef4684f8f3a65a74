// Testbench of ldo_ctrl against the case list that the trim model writes
`timescale 1ns / 1ps

module ldo_ctrl_model_tb;

    localparam int FIELDS        = 17;
    localparam int TIMEOUT       = 80;
    localparam int EN_LOW_CYCLES = 4;
    localparam int STOP_NS       = 20000;

    logic       clk, en, rst_n, q;
    logic [4:0] trim;
    logic       half, cal, eq, strobe, hold, a2en, preset, ssen, ssbyp, bleed, ready, analog_en;

    // RTL's own parameters, which the model copies
    ldo_ctrl dut (
        .clk, .en, .rst_n, .q, .trim, .half, .cal, .eq, .strobe, .hold, .a2en, .preset,
        .ssen, .ssbyp, .bleed, .ready, .analog_en
    );

    // Comparator
    // Offset and memory are in sixteenths of an LSB, the offset counted from the one that code 0
    // cancels. Q = 1 when the residual with HALF exceeds the memory, read at STROBE. HALF's unit
    // moves the trial by half an LSB on the side that the case list names (1 ITP, -1 ITN).
    int offset = 0;
    int memory = 0;
    int side = 0;

    always @(posedge strobe) q <= offset - 16 * int'(trim) - 8 * side * int'(half) > memory;
    always @(negedge strobe) q <= 1'b0;

    // Edge count and events
    // The count is raised before each rising edge, so an output that the edge changes is logged
    // with that edge's number.
    int edges = 0;
    int strobes = 0;
    int strobe_at[8];
    int valid_at, preset_off_at, ready_at;

    always @(posedge strobe) begin
        if (strobes < 8) strobe_at[strobes] = edges;
        strobes++;
    end

    // No output shows the valid flag while the park phase holds the gate, so it is read inside.
    always @(posedge dut.valid) valid_at = edges;
    always @(negedge preset) if (en) preset_off_at = edges;
    always @(posedge ready) ready_at = edges;

    // Outputs watched while CLK is stopped
    logic [16:0] outputs;
    bit          stopped = 0;
    int          changes = 0;

    assign outputs = {trim, half, cal, eq, strobe, hold, a2en, preset, ssen, ssbyp, bleed, ready, analog_en};

    always @(outputs) if (stopped) changes++;

    // Misses of the current case, printed on one line
    string misses;
    int    failures = 0;

    task automatic miss(input string what);
        misses = {misses, misses.len() > 0 ? "; " : "", what};
    endtask

    task automatic cycle;
        #250 edges++;
        clk = 1'b1;
        #250 clk = 1'b0;
    endtask

    task automatic pause;
        logic [16:0] held;
        #1 held = outputs;
        changes = 0;
        stopped = 1;
        #STOP_NS stopped = 0;
        if (changes != 0 || outputs !== held) miss($sformatf("outputs moved with CLK stopped after edge %0d", edges));
    endtask

    task automatic reset_all;
        en = 1'b0;
        #100 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        #100;
    endtask

    // EN rises, and HOLD shows the valid flag at once
    task automatic enable(input int valid);
        edges = 0;
        strobes = 0;
        valid_at = 0;
        preset_off_at = 0;
        ready_at = 0;
        en = 1'b1;
        #10 if (hold !== !valid) miss($sformatf("HOLD = %b at EN rise, valid flag expected %0d", hold, valid));
    endtask

    task automatic disable_for(input int cycles, input int code);
        en = 1'b0;
        #10 if (!hold || half || cal || strobe || a2en || preset || ssen || ssbyp || bleed || ready || analog_en)
            miss("outputs not off with EN low");
        if (code >= 0 && trim !== code) miss($sformatf("code %0d lost with EN low", code));
        repeat (cycles) cycle();
    endtask

    // Runs CLK until two edges past READY, or until the edge after which EN is to fall
    task automatic run(input int en_fall, input int clock_stop);
        int after;
        after = 0;
        while (edges < TIMEOUT && after < 2 && !(en_fall > 0 && edges == en_fall)) begin
            cycle();
            if (ready) after++;
            if (edges == clock_stop) pause();
        end
    endtask

    // Expected events of one run: five strobes (0 for none), code valid, PRESET off and READY
    int field[0:FIELDS-1];
    int want[0:7];

    task automatic compare(input string run_name);
        int count;
        count = 0;
        for (int k = 0; k < 5; k++)
            if (want[k] > 0) count++;
        if (strobes != count)
            miss($sformatf("%s: %0d strobes, expected %0d", run_name, strobes, count));
        for (int k = 0; k < count && k < strobes; k++)
            if (strobe_at[k] != want[k])
                miss($sformatf("%s: strobe %0d at %0d, expected %0d", run_name, k + 1, strobe_at[k], want[k]));
        if (valid_at != want[5])
            miss($sformatf("%s: code valid at %0d, expected %0d", run_name, valid_at, want[5]));
        if (preset_off_at != want[6])
            miss($sformatf("%s: PRESET fell at %0d, expected %0d", run_name, preset_off_at, want[6]));
        if (ready_at != want[7])
            miss($sformatf("%s: READY rose at %0d, expected %0d", run_name, ready_at, want[7]));
    endtask

    // One case: a cold start from reset, possibly cut by EN and run again, then a warm wake
    task automatic run_case(input int number);
        int code;

        misses = "";
        reset_all();
        offset = field[0];
        memory = field[1];
        code = field[4];

        enable(0);
        if (field[2] > 0) begin
            run(field[2], 0);
            disable_for(EN_LOW_CYCLES, -1);
            enable(field[5]);
        end
        run(0, field[3]);

        for (int k = 0; k < 8; k++) want[k] = field[7 + k];
        compare("start");
        if (trim !== code) miss($sformatf("code %0d, expected %0d", trim, code));

        disable_for(EN_LOW_CYCLES, code);
        enable(field[6]);
        run(0, 0);
        for (int k = 0; k < 6; k++) want[k] = 0;
        want[6] = field[15];
        want[7] = field[16];
        compare("wake");
        if (trim !== code) miss($sformatf("code %0d after the wake, expected %0d", trim, code));

        if (misses.len() > 0) begin
            failures++;
            $display("case %0d (offset %0d, memory %0d, en_fall %0d, clock_stop %0d): %s",
                     number, field[0], field[1], field[2], field[3], misses);
        end
    endtask

    int    cases = 0;
    int    listed = -1;
    int    file, count;
    string path, line, extra;

    initial begin
        clk = 1'b0;
        en = 1'b0;
        rst_n = 1'b0;
        q = 1'b0;

        if (!$value$plusargs("cases=%s", path)) $fatal(1, "no case file given (+cases=FILE)");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open case file %s", path);

        // A case list must end with its own count, so a cut or garbled file stops the run.
        while ($fgets(line, file) > 0) begin
            if (line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "end %d", listed) == 1) break;
            if ($sscanf(line, "half_side %d", side) == 1) begin
                if (side != 1 && side != -1) $fatal(1, "half_side must be 1 or -1: %s", line);
                continue;
            end
            if (side == 0) $fatal(1, "case file %s names no half_side before its cases", path);
            count = $sscanf(line, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %s",
                            field[0], field[1], field[2], field[3], field[4], field[5], field[6],
                            field[7], field[8], field[9], field[10], field[11], field[12], field[13],
                            field[14], field[15], field[16], extra);
            if (count != FIELDS) $fatal(1, "garbled case line: %s", line);
            cases++;
            run_case(cases);
        end
        if (listed < 0) $fatal(1, "case file %s has no end line", path);
        if (listed != cases) $fatal(1, "case file lists %0d cases and holds %0d", listed, cases);
        if ($fgets(line, file) > 0) $fatal(1, "text after the end line: %s", line);
        if (cases == 0) $fatal(1, "case file %s holds no case", path);
        $fclose(file);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
