// flash quantizer: comparator j trips at (j - 4)/7 of full scale plus its
// own offset, as found through the latch; decides when p2 falls
module lofas_model_quant (
    input  logic       ck2,
    input  real        y_latched,
    input  real        offset_mv[7],
    input  real        full_scale_v,
    output logic [6:0] th
);

    real trip[7];

    always_comb begin
        for (int j = 0; j < 7; j++) begin
            trip[j] = real'(j - 3) / 7.0 + offset_mv[j] / (1000.0 * full_scale_v);
        end
    end

    initial th = 7'd0;

    always_ff @(negedge ck2) begin
        for (int j = 0; j < 7; j++) begin
            th[j] <= y_latched > trip[j];
        end
    end

endmodule
