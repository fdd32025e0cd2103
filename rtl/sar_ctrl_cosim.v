// bit order, msb first as in the d_cosim instance
//   inputs  [3:0]  = {clk, start, pd, comp}
//   outputs [25:0] = {smp, rst, en, latch_clk, d[10:0], dout[9:0], done}
module sar_ctrl_cosim (
    input  wire [3:0]  inputs,
    output wire [25:0] outputs
);

    wire [10:0] d;
    wire [9:0]  dout;
    wire        smp, rst, en, latch_clk, done;

    sar_ctrl core (
        .clk       (inputs[3]),
        .start     (inputs[2]),
        .pd        (inputs[1]),
        .comp      (inputs[0]),
        .smp       (smp),
        .rst       (rst),
        .en        (en),
        .latch_clk (latch_clk),
        .d         (d),
        .dout      (dout),
        .done      (done)
    );

    assign outputs = {smp, rst, en, latch_clk, d, dout, done};

endmodule
