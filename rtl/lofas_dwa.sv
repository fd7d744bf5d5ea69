// pseudo data-weighted averaging for the 7-unit DAC
module lofas_dwa #(
    parameter bit PSEUDO = 1'b1
) (
    input  logic       ck1,
    input  logic       rst_n,
    input  logic [6:0] th,
    output logic [2:0] code,
    output logic [6:0] sel
);

    logic [2:0] count_q;
    logic [2:0] pointer_q;
    logic [5:0] cycle_q;
    logic [3:0] sum_raw;
    logic [2:0] sum_wrapped;
    logic [2:0] pointer_next;

    // thermometer count
    always_comb begin
        code = 3'd0;
        for (int j = 0; j < 7; j++) begin
            code = code + {2'b00, th[j]};
        end
    end

    // count register, away from the pointer edge
    always_ff @(negedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            count_q <= 3'd0;
        end else begin
            count_q <= code;
        end
    end

    // mod-7 sum with end-around carry; state 7 reads as 0
    assign sum_raw = {1'b0, pointer_q} + {1'b0, count_q};
    assign sum_wrapped = sum_raw[2:0] + {2'b00, sum_raw[3]};
    assign pointer_next = (PSEUDO && cycle_q == 6'd63) ? (sum_wrapped ^ 3'b001) : sum_wrapped;

    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            pointer_q <= 3'd0;
            cycle_q <= 6'd0;
        end else begin
            pointer_q <= pointer_next;
            cycle_q <= cycle_q + 6'd1;
        end
    end

    // rotation: unit j is selected when (j - pointer) mod 7 < code
    always_comb begin
        for (int j = 0; j < 7; j++) begin
            logic [3:0] distance;
            distance = (j >= pointer_q) ? 4'(j - pointer_q) : 4'(j + 7 - pointer_q);
            sel[j] = distance < {1'b0, code};
        end
    end

endmodule
