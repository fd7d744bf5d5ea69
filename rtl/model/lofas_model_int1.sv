// first integrator with cds:
//   x1[n+1] = x1[n] + b1 u[n] - a1 v[n] - r y[n]
// with ota1's finite gain and one-pole settling in p1 (cp) and p2 (cf1), and
// the charge that cf1's p2 switch leaves on its floating plate
module lofas_model_int1 (
    input  logic ck2,
    input  real  u,
    input  real  dac,
    input  real  y_cr,
    input  real  cs,
    input  real  cf1,
    input  real  cr,
    input  real  cp,
    input  real  hold,
    input  real  gain,
    input  real  beta,
    input  real  xover_p1,
    input  real  xover_p2,
    input  real  phase_time,
    output real  x1,
    output real  x1_next
);

    real b1;
    real r;
    real others;
    real error_p1;
    real error_p2;
    real dac_previous;
    real jump;
    real node_p1;
    real x1_settled;

    initial begin
        x1 = 0.0;
        dac_previous = 0.0;
    end

    always_comb begin
        b1 = cs / cf1;
        r = cr / cf1;

        // every summing-node capacitor but cf1, over cf1
        others = 1.0 / beta - 1.0;
        error_p1 = $exp(-6.283185307179586 * xover_p1 * phase_time);
        error_p2 = $exp(-6.283185307179586 * xover_p2 * phase_time);

        // p1: cs takes u and the dac units return to their short; the
        // summing node is left at its finite-gain level plus what has not
        // settled onto cp, and cs keeps that as charge
        jump = b1 * u - dac_previous;
        node_p1 = jump * cf1 * (1.0 / (cp * gain) + error_p1 / (others * cf1 + cp));

        // p2: charge onto cf1, as its plate kept it through p1. What has not
        // settled at the end of p2 stays on the summing node and goes to cp
        // in the next p1, so it is lost
        x1_settled = (x1 * (1.0 + 1.0 / gain) * hold + b1 * u - dac - r * y_cr - others * node_p1)
            / (1.0 + 1.0 / (beta * gain));
        x1_next = x1 + (1.0 - error_p2) * (x1_settled - x1);
    end

    always_ff @(negedge ck2) begin
        x1 <= x1_next;
        dac_previous <= dac;
    end

endmodule
