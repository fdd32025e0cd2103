// the sampled input, with the kT/C noise of the sampling capacitance
// the top reset opening ends the sample, so vin is held on the falling edge of rst
module sar_sample_model (
    input  logic rst,
    input  real  vin,
    input  real  sample_cap,
    input  real  temp_c,
    input  logic [31:0] seed,
    output real  vin_held
);
    import sar_model_random::*;

    localparam real BOLTZMANN = 1.380649e-23;

    logic [31:0] state;
    logic seeded;
    real ktc_rms;

    assign ktc_rms = $sqrt(BOLTZMANN * (temp_c + 273.15) / sample_cap);

    initial begin
        vin_held = 0.0;
        seeded = 1'b0;
    end

    // the seed is read at the first draw, long after the plusargs are in
    always @(negedge rst) begin
        logic [31:0] first, second;
        first = next_state(seeded ? state : first_state(seed));
        second = next_state(first);
        vin_held <= vin + ktc_rms * gaussian(first, second);
        state <= second;
        seeded <= 1'b1;
    end

endmodule
