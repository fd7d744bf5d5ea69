// both variants on the same inputs, so one verilated model serves both runs
module lofas_dwa_bench (
    input  logic       ck1,
    input  logic       rst_n,
    input  logic [6:0] th,
    output logic [2:0] pseudo_code,
    output logic [6:0] pseudo_sel,
    output logic [2:0] plain_code,
    output logic [6:0] plain_sel
);

    lofas_dwa #(.PSEUDO(1'b1)) pseudo (
        .ck1(ck1),
        .rst_n(rst_n),
        .th(th),
        .code(pseudo_code),
        .sel(pseudo_sel)
    );

    lofas_dwa #(.PSEUDO(1'b0)) plain (
        .ck1(ck1),
        .rst_n(rst_n),
        .th(th),
        .code(plain_code),
        .sel(plain_sel)
    );

endmodule
