// ldo_ctrl behind one input and one output vector for d_cosim
//
// The vector bits run in the order of the ldo_logic ports, with the first port on the MSB,
// because d_cosim maps its first connection to the highest bit.

module ldo_ctrl_cosim (
    input  logic [3:0]  d_in,
    output logic [16:0] d_out
);

    logic [4:0] trim;

    ldo_ctrl ctrl (
        .clk(d_in[3]),
        .en(d_in[2]),
        .rst_n(d_in[1]),
        .q(d_in[0]),
        .trim(trim),
        .half(d_out[11]),
        .cal(d_out[10]),
        .eq(d_out[9]),
        .strobe(d_out[8]),
        .hold(d_out[7]),
        .a2en(d_out[6]),
        .preset(d_out[5]),
        .ssen(d_out[4]),
        .ssbyp(d_out[3]),
        .bleed(d_out[2]),
        .ready(d_out[1]),
        .analog_en(d_out[0])
    );

    assign d_out[16:12] = {trim[0], trim[1], trim[2], trim[3], trim[4]};

endmodule
