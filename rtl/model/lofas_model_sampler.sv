// bootstrapped sampler: the input as cs holds it when p1d opens
module lofas_model_sampler (
    input  logic        ck1,
    input  real         u,
    input  real         c3,
    input  real         sigma,
    input  logic [63:0] seed,
    output real         u_sampled
);

    logic [63:0] state;
    logic        started = 1'b0;

    // xorshift64*, so every host draws the same sequence
    function automatic real uniform(inout logic [63:0] s);
        logic [63:0] product;
        s = s ^ (s >> 12);
        s = s ^ (s << 25);
        s = s ^ (s >> 27);
        product = s * 64'h2545F4914F6CDD1D;
        return (real'(product >> 11) + 1.0) / 9007199254740993.0;
    endfunction

    function automatic real gaussian(inout logic [63:0] s);
        real first;
        real second;
        first = uniform(s);
        second = uniform(s);
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    always_ff @(negedge ck1) begin
        logic [63:0] s;
        s = started ? state : (seed == 64'd0 ? 64'd1 : seed);
        u_sampled <= u + c3 * u * u * u + sigma * gaussian(s);
        state <= s;
        started <= 1'b1;
    end

endmodule
