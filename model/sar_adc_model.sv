// real-number model of the converter around the control logic
// parameters come as plusargs, with an ideal array and a silent comparator by default:
//   +weight_bm4=512 ... +weight_bl0=0.03125   bit weights in lsb (weights bench)
//   +alpha=0.75                               top-plate response to a vin step
//   +vref=1.2 +vcm=0.6
//   +comparator_offset=0 +comparator_noise=0  volts at the comparator input
//   +sample_cap=4.25e-12 +temp_c=27           kT/C noise of the sample, sample_cap=0 for none
//   +seed=1
module sar_adc_model (
    input  logic       clk,
    input  logic       start,
    input  logic       pd,
    input  real        vin,
    output logic [9:0] dout,
    output logic       done
);
    real weight [11];
    real alpha, vref, vcm;
    real comparator_offset, comparator_noise;
    real sample_cap, temp_c;
    int unsigned seed;

    function automatic real plusarg(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return fallback;
    endfunction

    // ideal weights by default
    initial begin
        weight[0] = plusarg("weight_bm4", 512.0);
        weight[1] = plusarg("weight_bm3", 256.0);
        weight[2] = plusarg("weight_bm2", 128.0);
        weight[3] = plusarg("weight_bm1", 64.0);
        weight[4] = plusarg("weight_bm0", 32.0);
        weight[5] = plusarg("weight_be", 32.0);
        weight[6] = plusarg("weight_bl4", 16.0);
        weight[7] = plusarg("weight_bl3", 8.0);
        weight[8] = plusarg("weight_bl2", 4.0);
        weight[9] = plusarg("weight_bl1", 2.0);
        weight[10] = plusarg("weight_bl0", 1.0);
        alpha = plusarg("alpha", 0.75);
        vref = plusarg("vref", 1.2);
        vcm = plusarg("vcm", 0.6);
        comparator_offset = plusarg("comparator_offset", 0.0);
        comparator_noise = plusarg("comparator_noise", 0.0);
        sample_cap = plusarg("sample_cap", 0.0);
        temp_c = plusarg("temp_c", 27.0);
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
    end

    logic smp, rst, latch_clk, comp, unused_en;
    logic [10:0] d;
    real vin_held, top;
    real sample_noise_cap;

    // a zero capacitance switches the kT/C noise off
    assign sample_noise_cap = sample_cap > 0.0 ? sample_cap : 1.0e30;

    sar_ctrl control (
        .clk       (clk),
        .start     (start),
        .pd        (pd),
        .comp      (comp),
        .smp       (smp),
        .rst       (rst),
        .en        (unused_en),
        .latch_clk (latch_clk),
        .d         (d),
        .dout      (dout),
        .done      (done)
    );

    sar_sample_model sampler (
        .rst        (rst),
        .vin        (vin),
        .sample_cap (sample_noise_cap),
        .temp_c     (temp_c),
        .seed       (seed),
        .vin_held   (vin_held)
    );

    sar_cdac_model array (
        .smp      (smp),
        .rst      (rst),
        .d        (d),
        .vin_held (vin_held),
        .weight   (weight),
        .alpha    (alpha),
        .vref     (vref),
        .vcm      (vcm),
        .top      (top)
    );

    sar_comparator_model comparator (
        .latch_clk (latch_clk),
        .top       (top),
        .vcm       (vcm),
        .offset    (comparator_offset),
        .noise_rms (comparator_noise),
        .seed      (seed ^ 32'h9e3779b9),
        .comp      (comp)
    );

endmodule
