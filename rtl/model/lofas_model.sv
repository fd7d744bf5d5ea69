// the modulator loop around the pointer logic
module lofas_model (
    input  logic        ck1,
    input  logic        ck2,
    input  logic        rst_n,
    input  logic        plain,
    input  real         u,
    input  logic [63:0] seed,

    input  real         sampler_c3,
    input  real         noise_fs,
    input  real         cs,
    input  real         cf1,
    input  real         cr,
    input  real         cp,
    input  real         unit_p[7],
    input  real         unit_n[7],
    input  real         c2,
    input  real         cf2,
    input  real         ck,
    input  real         cx1,
    input  real         c2_bottom,
    input  real         x1_hold,
    input  real         cf1_hold,
    input  real         ota1_gain,
    input  real         ota1_beta,
    input  real         ota1_xover_p1,
    input  real         ota1_xover_p2,
    input  real         ota2_gain,
    input  real         ota2_beta,
    input  real         ota2_xover_p1,
    input  real         ota2_xover_p2,
    input  real         phase_time,
    input  real         offset_mv[7],
    input  real         full_scale_v,

    output logic [2:0]  code
);

    real        u_sampled;
    real        dac;
    real        x1;
    real        x1_next;
    real        y_cr;
    real        y_latched;
    logic [6:0] th;
    logic [6:0] sel;
    logic [6:0] sel_pseudo;
    logic [6:0] sel_plain;
    logic [2:0] code_pseudo;
    logic [2:0] code_plain;

    lofas_model_sampler sampler (
        .ck1(ck1), .u(u), .c3(sampler_c3), .sigma(noise_fs), .seed(seed),
        .u_sampled(u_sampled)
    );

    lofas_model_int1 int1 (
        .ck2(ck2), .u(u_sampled), .dac(dac), .y_cr(y_cr),
        .cs(cs), .cf1(cf1), .cr(cr), .cp(cp), .hold(cf1_hold),
        .gain(ota1_gain), .beta(ota1_beta), .xover_p1(ota1_xover_p1), .xover_p2(ota1_xover_p2),
        .phase_time(phase_time),
        .x1(x1), .x1_next(x1_next)
    );

    lofas_model_int2 int2 (
        .ck1(ck1), .ck2(ck2), .x1(x1), .x1_next(x1_next),
        .c2(c2), .cf2(cf2), .ck(ck), .cx1(cx1), .c2_bottom(c2_bottom), .hold(x1_hold),
        .gain(ota2_gain), .beta(ota2_beta), .xover_p1(ota2_xover_p1), .xover_p2(ota2_xover_p2),
        .phase_time(phase_time),
        .y_cr(y_cr), .y_latched(y_latched)
    );

    lofas_model_quant quant (
        .ck2(ck2), .y_latched(y_latched), .offset_mv(offset_mv), .full_scale_v(full_scale_v),
        .th(th)
    );

    // pseudo dwa and, for reference, plain dwa on the same thermometer code
    lofas_dwa #(.PSEUDO(1'b1)) pseudo_dwa (
        .ck1(ck1), .rst_n(rst_n), .th(th), .code(code_pseudo), .sel(sel_pseudo)
    );

    lofas_dwa #(.PSEUDO(1'b0)) plain_dwa (
        .ck1(ck1), .rst_n(rst_n), .th(th), .code(code_plain), .sel(sel_plain)
    );

    assign sel = plain ? sel_plain : sel_pseudo;
    assign code = plain ? code_plain : code_pseudo;

    lofas_model_dac dac_array (
        .sel(sel), .unit_p(unit_p), .unit_n(unit_n), .cf1(cf1), .dac(dac)
    );

endmodule
