// second integrator, ck feed-forward and c2 (with its bottom plate's
// wiring) sharing x1 with cx1 in p1, after x1's switch has left its charge:
//   y[n+1] = y[n] + c2 x1[n] + k (x1[n+1] - x1[n])
// y is kept as settled charge; residual is what ota2 has not yet moved,
// which the comparators and cr see and which completes in a later phase
module lofas_model_int2 (
    input  logic ck1,
    input  logic ck2,
    input  real  x1,
    input  real  x1_next,
    input  real  c2,
    input  real  cf2,
    input  real  ck,
    input  real  cx1,
    input  real  c2_bottom,
    input  real  hold,
    input  real  gain,
    input  real  beta,
    input  real  xover_p1,
    input  real  xover_p2,
    input  real  phase_time,
    output real  y_cr,
    output real  y_latched
);

    real k;
    real share;
    real kept;
    real error_p1;
    real error_p2;
    real y;
    real y_p1;
    real residual;
    real residual_p1;
    real x1_held;
    real x1_held_next;
    real step_p1;
    real y_next;
    real residual_next;

    initial begin
        y = 0.0;
        y_p1 = 0.0;
        residual = 0.0;
        residual_p1 = 0.0;
        x1_held = 0.0;
    end

    always_comb begin
        k = ck / cf2;
        share = cx1 / (cx1 + c2 + c2_bottom);

        // of the charge that ota2's finite gain leaves on the summing node,
        // only c2's share leaves it, when c2 turns to vcmi in p1
        kept = 1.0 + (1.0 / beta - c2 / cf2) / gain;
        error_p1 = $exp(-6.283185307179586 * xover_p1 * phase_time);
        error_p2 = $exp(-6.283185307179586 * xover_p2 * phase_time);

        // p1: c2, reset in p2, takes its share of the held x1, and the
        // drop reaches y through ck
        x1_held_next = x1 * hold * share;
        step_p1 = k * (x1_held_next - x1);

        // p2: c2 into cf2, ck carries x1's step, ota2's gain leaks y
        y_next = (y_p1 * kept + (c2 / cf2) * x1_held + k * (x1_next - x1_held))
            / (1.0 + 1.0 / (beta * gain));
        residual_next = (residual_p1 + y_next - y_p1) * error_p2;

        y_cr = y_p1 - residual_p1;
        y_latched = y_next - residual_next;
    end

    always_ff @(negedge ck1) begin
        x1_held <= x1_held_next;
        y_p1 <= y + step_p1;
        residual_p1 <= (residual + step_p1) * error_p1;
    end

    always_ff @(negedge ck2) begin
        y <= y_next;
        residual <= residual_next;
    end

endmodule
