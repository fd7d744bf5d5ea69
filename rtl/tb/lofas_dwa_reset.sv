module lofas_dwa_reset;

    logic ck1;
    logic rst_n;
    logic [6:0] th;
    logic [2:0] pseudo_code;
    logic [6:0] pseudo_sel;
    logic [2:0] plain_code;
    logic [6:0] plain_sel;

    int cycles;
    int seed;
    int unknown_before;
    int unknown_outputs;
    int checked_outputs;
    int printed;

    lofas_dwa_bench both (
        .ck1(ck1),
        .rst_n(rst_n),
        .th(th),
        .pseudo_code(pseudo_code),
        .pseudo_sel(pseudo_sel),
        .plain_code(plain_code),
        .plain_sel(plain_sel)
    );

    function automatic int unknown_bits(logic [9:0] outputs);
        int count = 0;
        for (int j = 0; j < 10; j++) begin
            if ($isunknown(outputs[j])) begin
                count++;
            end
        end
        return count;
    endfunction

    task automatic check(int cycle, string phase);
        int pseudo_unknown = unknown_bits({pseudo_code, pseudo_sel});
        int plain_unknown = unknown_bits({plain_code, plain_sel});
        if (pseudo_unknown + plain_unknown > 0 && printed < 10) begin
            printed++;
            $display("unknown cycle %0d %s pseudo %b %b plain %b %b", cycle, phase,
                     pseudo_code, pseudo_sel, plain_code, plain_sel);
        end
        unknown_outputs += pseudo_unknown + plain_unknown;
        checked_outputs += 20;
    endtask

    // a thermometer code of random count
    task automatic next_code();
        int count = $random(seed) & 7;
        th = 7'((1 << count) - 1);
    endtask

    initial begin
        if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("seed=%d", seed)) begin
            $display("usage: vvp lofas_dwa_reset.vvp +cycles=N +seed=N");
            $fatal(2);
        end

        // the registers are unknown until reset: a known code with reset
        // released shows it on sel
        #5 rst_n = 1'b1;
        ck1 = 1'b0;
        th = 7'b0000001;
        #5 unknown_before = unknown_bits({pseudo_code, pseudo_sel})
                            + unknown_bits({plain_code, plain_sel});

        // reset with every input unknown, then th and ck1 driven known
        th = 'x;
        ck1 = 1'bx;
        #5 rst_n = 1'b0;
        #10 ck1 = 1'b0;
        next_code();

        // clocked in reset, released in p2
        repeat (3) begin
            #10 ck1 = 1'b1;
            #23 ck1 = 1'b0;
            #15 next_code();
        end
        #5 rst_n = 1'b1;

        for (int cycle = 0; cycle < cycles; cycle++) begin
            #2 ck1 = 1'b1;
            #10 check(cycle, "p1");
            #13 ck1 = 1'b0;
            #10 check(cycle, "p2");
            #15 next_code();
        end

        $display("unknown_before_reset = %0d", unknown_before);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checked_outputs = %0d", checked_outputs);
        $finish(0);
    end

endmodule
