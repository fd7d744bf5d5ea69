// d_cosim wrapper: one input and one output vector, because vlnggen reorders ports
module lofas_dwa_cosim (
    input  wire [8:0] din,
    output wire [9:0] dout
);

    wire [2:0] code;
    wire [6:0] sel;

    lofas_dwa dwa (
        .ck1(din[8]),
        .rst_n(din[7]),
        .th(din[6:0]),
        .code(code),
        .sel(sel)
    );

    assign dout = {code, sel};

endmodule
