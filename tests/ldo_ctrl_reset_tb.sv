// Reset test: with every input defined and RST_N low, no output of ldo_ctrl may be unknown
`timescale 1ns / 1ps

module ldo_ctrl_reset_tb;

    logic       clk, en, rst_n, q;
    logic [4:0] trim;
    logic       half, cal, eq, strobe, hold, a2en, preset, ssen, ssbyp, bleed, ready, analog_en;

    ldo_ctrl dut (
        .clk, .en, .rst_n, .q, .trim, .half, .cal, .eq, .strobe, .hold, .a2en, .preset,
        .ssen, .ssbyp, .bleed, .ready, .analog_en
    );

    logic [16:0] outputs;
    assign outputs = {trim, half, cal, eq, strobe, hold, a2en, preset, ssen, ssbyp, bleed, ready, analog_en};

    int unknown = 0;

    task automatic count_unknown;
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i])) unknown++;
    endtask

    initial begin
        clk = 1'bx;
        en = 1'bx;
        rst_n = 1'bx;
        q = 1'bx;

        // inputs defined, reset asserted, clock still
        #1 clk = 1'b0;
        en = 1'b0;
        rst_n = 1'b0;
        q = 1'b0;
        #10 count_unknown();

        // EN high under reset, then clock edges under reset
        en = 1'b1;
        #10 count_unknown();
        repeat (4) begin
            #250 clk = 1'b1;
            #250 clk = 1'b0;
        end
        count_unknown();

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
