// xorshift32 draws, so every simulator gives the same sequence for a seed
package sar_model_random;

    function automatic logic [31:0] next_state(input logic [31:0] state);
        logic [31:0] s;
        s = state;
        s = s ^ (s << 13);
        s = s ^ (s >> 17);
        s = s ^ (s << 5);
        return s;
    endfunction

    // xorshift stays at zero from zero, so a zero seed starts elsewhere
    function automatic logic [31:0] first_state(input logic [31:0] seed);
        return seed == 32'd0 ? 32'h9e3779b9 : seed;
    endfunction

    // open interval (0, 1), so the logarithm below stays finite
    function automatic real uniform(input logic [31:0] state);
        return (real'(state) + 0.5) / 4294967296.0;
    endfunction

    // box-muller from two successive states
    function automatic real gaussian(input logic [31:0] first, input logic [31:0] second);
        return $sqrt(-2.0 * $ln(uniform(first))) * $cos(6.283185307179586 * uniform(second));
    endfunction

endpackage
