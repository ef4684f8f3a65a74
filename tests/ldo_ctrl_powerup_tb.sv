// Power-up with random flop states: RST_N held low while VIN ramps must force a full search
`timescale 1ns / 1ps

module ldo_ctrl_powerup_tb;

    logic       clk = 1'b0;
    logic       en, rst_n, q;
    logic [4:0] trim;
    logic       half, cal, eq, strobe, hold, a2en, preset, ssen, ssbyp, bleed, ready, analog_en;

    ldo_ctrl dut (
        .clk, .en, .rst_n, .q, .trim, .half, .cal, .eq, .strobe, .hold, .a2en, .preset,
        .ssen, .ssbyp, .bleed, .ready, .analog_en
    );

    always #250 clk = ~clk;

    int failures = 0;
    int strobes;

    always @(posedge strobe) strobes++;

    initial begin
        for (int seed = 1; seed <= 8; seed++) begin
            void'($urandom(seed));

            // flops power up at random while VIN ramps, EN already high, RST_N low
            en = 1'b1;
            q = 1'b0;
            rst_n = 1'b0;
            dut.code = $urandom;
            dut.valid = $urandom;
            dut.ready_flag = $urandom;
            #1 rst_n = 1'b0;
            #2000;
            if (!hold || ready) begin
                failures++;
                $display("seed %0d: gate released or READY high under reset", seed);
            end

            // VIN in range: RST_N released, the cold start must search
            strobes = 0;
            rst_n = 1'b1;
            wait (ready === 1'b1);
            if (strobes != 5) begin
                failures++;
                $display("seed %0d: %0d strobes before READY, expected 5", seed, strobes);
            end
            #1000;
        end
        $display("powerup_failures = %0d", failures);
        if (failures > 0) $fatal(1, "power-up test failed");
        $finish;
    end

endmodule
