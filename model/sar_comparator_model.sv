// preamplifier and latch as one decision at the rising edge of latch_clk
// comp is high when the top plate lies below vcm by more than the offset, both at the
// comparator input, with a fresh gaussian noise draw for every decision
module sar_comparator_model (
    input  logic        latch_clk,
    input  real         top,
    input  real         vcm,
    input  real         offset,
    input  real         noise_rms,
    input  logic [31:0] seed,
    output logic        comp
);
    import sar_model_random::*;

    logic [31:0] state;
    logic seeded;

    initial begin
        comp = 1'b0;
        seeded = 1'b0;
    end

    always @(posedge latch_clk) begin
        logic [31:0] first, second;
        first = next_state(seeded ? state : first_state(seed));
        second = next_state(first);
        comp <= vcm - top + noise_rms * gaussian(first, second) > offset;
        state <= second;
        seeded <= 1'b1;
    end

endmodule
