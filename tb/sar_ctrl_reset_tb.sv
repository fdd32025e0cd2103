`timescale 1ns / 1ps

module sar_ctrl_reset_tb #(
    // time for the outputs to follow an input, longer for a gate netlist with delays
    parameter real SETTLE = 1.0
);

    localparam real HALF = 76.923;
    localparam int WIDTH = 26;

    // every input starts unknown, as at power-up
    logic clk, start, pd, comp;
    logic smp, rst, en, latch_clk, done;
    logic [10:0] d;
    logic [9:0] dout;

    sar_ctrl dut (
        .clk       (clk),
        .start     (start),
        .pd        (pd),
        .comp      (comp),
        .smp       (smp),
        .rst       (rst),
        .en        (en),
        .latch_clk (latch_clk),
        .d         (d),
        .dout      (dout),
        .done      (done)
    );

    wire [WIDTH-1:0] outputs = {smp, rst, en, latch_clk, d, dout, done};

    function automatic string bit_name(input int index);
        if (index == 25) return "smp";
        if (index == 24) return "rst";
        if (index == 23) return "en";
        if (index == 22) return "latch_clk";
        if (index >= 11) return $sformatf("d[%0d]", index - 11);
        if (index >= 1) return $sformatf("dout[%0d]", index - 1);
        return "done";
    endfunction

    logic [WIDTH-1:0] unknown = '0;
    int checks = 0;

    task automatic check(input string when);
        checks++;
        for (int index = 0; index < WIDTH; index++)
            if ($isunknown(outputs[index]) && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("unknown %s (%b) at %0.3f ns, %s", bit_name(index), outputs[index], $realtime, when);
            end
    endtask

    // the comparator latch holds an unknown state until its first decision
    logic [31:0] noise = 32'h2545f491;

    always @(posedge latch_clk) begin
        noise = noise ^ (noise << 13);
        noise = noise ^ (noise >> 17);
        noise = noise ^ (noise << 5);
        comp <= noise[0];
    end

    logic clock_running = 1'b0;
    int done_pulses = 0;

    always @(posedge done) done_pulses++;

    always begin
        wait (clock_running);
        #(HALF) clk = ~clk;
    end

    // levels of the plate controls between conversions, which a wrong level stops the test on
    int level_errors = 0;

    task automatic expect_levels(input logic held, input string when);
        logic expected_en;
        logic [10:0] expected_d;
        expected_en = held;
        expected_d = held ? {dout[9:5], 6'b0} : '0;
        if (en !== expected_en || d !== expected_d) begin
            level_errors++;
            $display("en %b d %b at %0.3f ns, %s, expected en %b d %b",
                     en, d, $realtime, when, expected_en, expected_d);
        end
    endtask

    task automatic check_half_cycles(input int count, input string when);
        repeat (count) begin
            @(clk);
            #(SETTLE);
            check(when);
        end
    endtask

    initial begin
        #5;
        pd = 1'b1;
        #(SETTLE);
        check("PD high, inputs and clock unknown");

        #10;
        clk = 1'b0;
        start = 1'b0;
        clock_running = 1'b1;
        check_half_cycles(10, "PD high, clock running");

        #20;
        pd = 1'b0;
        check_half_cycles(20, "after PD fell, START low");
        expect_levels(1'b0, "released, before the first conversion");

        @(posedge clk);
        #10;
        start = 1'b1;
        check_half_cycles(2, "START high");
        #10;
        start = 1'b0;
        check_half_cycles(40, "first conversion");

        // without a finished conversion the sequencer was never exercised, so no count is given
        if (done_pulses != 1)
            $fatal(1, "%0d DONE pulses in the first conversion, expected 1", done_pulses);
        expect_levels(1'b1, "after the first conversion, which ends with START low");

        @(posedge clk);
        #30;
        pd = 1'b1;
        #(SETTLE);
        check("PD high again");
        expect_levels(1'b0, "PD high again");
        check_half_cycles(6, "PD high again, clock running");

        if (level_errors != 0)
            $fatal(1, "%0d wrong levels of en and d between conversions", level_errors);

        $display("checks made: %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
