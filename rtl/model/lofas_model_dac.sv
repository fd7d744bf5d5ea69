// 7 + 7 unit capacitors into cf1: a1 v as the selected units realise it
module lofas_model_dac (
    input  logic [6:0] sel,
    input  real        unit_p[7],
    input  real        unit_n[7],
    input  real        cf1,
    output real        dac
);

    always_comb begin
        dac = 0.0;
        for (int j = 0; j < 7; j++) begin
            dac += (sel[j] ? 1.0 : -1.0) * (unit_p[j] + unit_n[j]) / (2.0 * cf1);
        end
    end

endmodule
