`timescale 1ns / 1ps

module sar_adc_logic_tb;

    localparam real HALF = 76.923;
    localparam real PERIOD = 2.0 * HALF;
    localparam real QUARTER = HALF / 2.0;
    localparam real VREF = 1.2;
    localparam int MAX_PRINTED = 200;
    localparam int MAX_CYCLES = 60000;

    logic clk, start, pd;
    real vin;
    logic [9:0] dout;
    logic done;

    sar_adc_model converter (
        .clk   (clk),
        .start (start),
        .pd    (pd),
        .vin   (vin),
        .dout  (dout),
        .done  (done)
    );

    // outputs of the control logic inside the model
    wire        smp       = converter.control.smp;
    wire        rst       = converter.control.rst;
    wire        en        = converter.control.en;
    wire        latch_clk = converter.control.latch_clk;
    wire [10:0] d         = converter.control.d;

    int failures = 0;
    int printed = 0;
    int conversions = 0;
    int cycles = 0;

    task automatic fail(input string what);
        failures++;
        if (printed < MAX_PRINTED)
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        else if (printed == MAX_PRINTED)
            $display("further failures are counted but not printed");
        printed++;
    endtask

    function automatic real mid_code(input int code);
        return (code + 0.5) * VREF / 1024.0;
    endfunction

    function automatic int ideal_code(input real level);
        int code;
        code = $floor(1024.0 * level / VREF);
        if (code < 0) code = 0;
        if (code > 1023) code = 1023;
        return code;
    endfunction

    // code bits onto the plates, d[5] (the extra unit) never driven
    function automatic logic [10:0] plates(input logic [9:0] bits);
        return {bits[9:5], 1'b0, bits[4:0]};
    endfunction

    // clock, with the time of each edge kept for the event monitor
    real clock_edge_time = -1.0;

    initial clk = 1'b0;

    always begin
        #(HALF);
        clock_edge_time = $realtime;
        clk = ~clk;
    end

    always @(posedge clk) begin
        cycles++;
        if (cycles > MAX_CYCLES) begin
            fail($sformatf("watchdog, the sequence did not end within %0d cycles", MAX_CYCLES));
            report();
        end
    end

    // power-down pin, driven only through this task
    real pd_rise_time = -1.0;
    real pd_fall_time = -1.0;

    task automatic set_pd(input logic level);
        if (level && pd !== 1'b1) pd_rise_time = $realtime;
        if (!level && pd !== 1'b0) pd_fall_time = $realtime;
        pd = level;
    endtask

    // reference sequencer
    // it steps 1 ps after each clock edge, so that a PD edge in the same time step is seen.
    // when PD falls exactly at a rising edge the synchroniser may or may not count that edge,
    // so the reference takes the choice of the first flop and reports it
    int          ref_sync = 0;
    logic        ref_busy = 1'b0;
    int          ref_count = 0;
    logic        ref_done = 1'b0;
    logic [9:0]  ref_dout = '0;
    logic [9:0]  ref_code = '0;
    logic [4:0]  ref_held = '0;
    logic        ref_en = 1'b0;
    logic        ref_deposit = 1'b0;
    logic        deposit_busy;
    int          deposit_count;
    event        ref_sampled;

    task automatic reference_reset;
        ref_sync = 0;
        ref_busy = 1'b0;
        ref_count = 0;
        ref_done = 1'b0;
        ref_dout = '0;
        ref_held = '0;
        ref_en = 1'b0;
        ref_deposit = 1'b0;
    endtask

    // d expected from the reference state: the msb trial code from the launch on, the trial
    // code during the conversion, and after it the msb side held with the lsb side cleared
    function automatic logic [10:0] expected_d;
        logic [9:0] mask, trial;
        int j;
        if (ref_busy && ref_count >= 3) begin
            j = ref_count - 3;
            mask = ~(10'h3ff >> j);
            trial = (ref_code & mask) | (10'h200 >> j);
            return plates(trial);
        end
        if (!ref_busy)
            return {ref_held, 6'b0};
        return plates(10'h200);
    endfunction

    always @(posedge pd) reference_reset();

    always @(posedge clk) begin : reference_step
        logic busy, last, launch, ready_before;
        logic [10:0] held_before;
        int count;

        #0.001;
        if (pd === 1'b1) begin
            reference_reset();
        end else begin
            ready_before = ref_sync >= 2;
            if (pd_fall_time < clock_edge_time) begin
                ref_sync++;
            end else if (pd_fall_time == clock_edge_time) begin
                if (converter.control.sync_first === 1'b1) begin
                    ref_sync++;
                    $display("note: PD fell at a rising edge at %0.3f ns and the synchroniser counted that edge", $realtime);
                end else begin
                    $display("note: PD fell at a rising edge at %0.3f ns and the synchroniser did not count that edge", $realtime);
                end
            end

            if (ready_before) begin
                held_before = expected_d();
                busy = ref_deposit ? deposit_busy : ref_busy;
                count = ref_deposit ? deposit_count : ref_count;
                ref_deposit = 1'b0;
                last = busy && count == 12;
                launch = start && (!busy || last);
                ref_done = last;
                if (last) begin
                    ref_dout = ref_code;
                    conversions++;
                end
                if (launch) begin
                    ref_busy = 1'b1;
                    ref_count = 0;
                end else if (busy && count < 12) begin
                    ref_busy = 1'b1;
                    ref_count = count + 1;
                end else begin
                    ref_busy = 1'b0;
                    ref_count = 0;
                end
                if (ref_busy)
                    ref_en = ref_count >= 3;
                else
                    ref_held = held_before[10:6];
            end
        end
    end

    // the input is held when the top reset opens, in half cycle 5
    always @(negedge clk) begin
        #0.001;
        if (ref_busy && ref_count == 2 && pd !== 1'b1) begin
            ref_code = ideal_code(vin);
            -> ref_sampled;
        end
    end

    // expected outputs from the reference, by half cycle
    task automatic check_outputs;
        int half;
        logic exp_smp, exp_rst, exp_en, exp_latch;
        logic [10:0] exp_d;

        half = ref_busy ? 2 * ref_count + (clk ? 0 : 1) : -1;
        exp_smp = ref_busy && half <= 5;
        exp_rst = !(ref_busy && half >= 5);
        exp_en = ref_busy ? !exp_smp : ref_en;
        exp_latch = ref_busy && ref_count >= 3 && !clk;
        exp_d = expected_d();

        if (smp !== exp_smp)
            fail($sformatf("smp %b, expected %b in half cycle %0d", smp, exp_smp, half));
        if (rst !== exp_rst)
            fail($sformatf("rst %b, expected %b in half cycle %0d", rst, exp_rst, half));
        if (en !== exp_en)
            fail($sformatf("en %b, expected %b in half cycle %0d", en, exp_en, half));
        if (latch_clk !== exp_latch)
            fail($sformatf("latch_clk %b, expected %b in half cycle %0d", latch_clk, exp_latch, half));
        if (d !== exp_d)
            fail($sformatf("d %b, expected %b in half cycle %0d", d, exp_d, half));
        if (done !== ref_done)
            fail($sformatf("done %b, expected %b in half cycle %0d", done, ref_done, half));
        if (dout !== ref_dout)
            fail($sformatf("dout %0d, expected %0d in half cycle %0d", dout, ref_dout, half));
    endtask

    always @(clk) begin
        #(QUARTER);
        check_outputs();
    end

    // PD resets the logic at once, without a clock edge
    always @(posedge pd) begin
        #0.001;
        if (smp !== 1'b0 || rst !== 1'b1 || en !== 1'b0 || latch_clk !== 1'b0 || d !== '0
                || done !== 1'b0 || dout !== '0)
            fail($sformatf("outputs not reset 1 ps after PD rose: smp %b rst %b en %b latch_clk %b d %b done %b dout %b",
                           smp, rst, en, latch_clk, d, done, dout));
    end

    // outputs move only at a clock edge, or when PD rises
    always @(smp, rst, en, latch_clk, d, dout, done) begin
        if ($realtime != clock_edge_time && $realtime != pd_rise_time)
            fail($sformatf("output moved between clock edges: smp %b rst %b en %b latch_clk %b d %b done %b dout %0d",
                           smp, rst, en, latch_clk, d, done, dout));
        if (d[5] !== 1'b0 && $realtime != pd_rise_time)
            fail("d[5] set");
    end

    // from the launch to the first decision only en moves on the msb side, at half cycle 6.
    // The reference steps after the edge, so its count here is the one before the edge.
    always @(d[10:6]) begin
        if (ref_busy && ref_count <= 2 && $realtime != pd_rise_time)
            fail($sformatf("d10..d6 moved to %b between the launch and the first decision, at count %0d",
                           d[10:6], ref_count));
    end

    // DONE spacing with START held high
    logic spacing_check = 1'b0;
    real last_done_time = -1.0;
    int done_pulses = 0;

    always @(posedge done) begin
        done_pulses++;
        if (spacing_check && last_done_time >= 0.0 && ($realtime - last_done_time - 13.0 * PERIOD > 0.002
                                                        || last_done_time + 13.0 * PERIOD - $realtime > 0.002))
            fail($sformatf("DONE %0.3f ns after the previous one, expected 13 cycles", $realtime - last_done_time));
        last_done_time = $realtime;
    end

    // stimulus helpers, inputs move 10 ns after a rising edge
    task automatic after_rise;
        @(posedge clk);
        #10;
    endtask

    task automatic pulse_start;
        after_rise();
        start = 1'b1;
        after_rise();
        start = 1'b0;
    endtask

    task automatic idle_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic expect_conversions(input int previous, input int count, input string what);
        if (conversions - previous != count)
            fail($sformatf("%s: %0d conversions finished, expected %0d", what, conversions - previous, count));
    endtask

    // a single conversion from a one-cycle START pulse, which clears the code held on the
    // msb side at its launch and leaves its own code there when it ends with START low
    task automatic convert_one(input int code);
        int previous;
        logic [9:0] bits;
        previous = conversions;
        vin = mid_code(code);
        pulse_start();
        if (smp !== 1'b1 || en !== 1'b0 || d !== plates(10'h200))
            fail($sformatf("launch of code %0d: smp %b en %b d %b, expected sampling with en low and the msb trial code",
                           code, smp, en, d));
        idle_cycles(14);
        #10;
        bits = code;
        if (d !== {bits[9:5], 6'b0} || en !== 1'b1)
            fail($sformatf("after the conversion of code %0d: en %b d %b, expected en high and d %b",
                           code, en, d, {bits[9:5], 6'b0}));
        expect_conversions(previous, 1, $sformatf("pulsed conversion of code %0d", code));
    endtask

    task automatic wait_time(input real moment);
        if (moment > $realtime)
            #(moment - $realtime);
    endtask

    task automatic report;
        $display("conversions checked: %0d", conversions);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // stimulus
    initial begin : stimulus
        int previous, pulses;
        real launch_time;
        int codes [$];

        start = 1'b0;
        vin = 0.0;
        set_pd(1'b1);
        idle_cycles(4);
        #10;
        set_pd(1'b0);
        idle_cycles(4);

        // every code, back to back with START held high
        previous = conversions;
        pulses = done_pulses;
        spacing_check = 1'b1;
        last_done_time = -1.0;
        vin = mid_code(0);
        after_rise();
        start = 1'b1;
        for (int code = 0; code < 1024; code++) begin
            @(ref_sampled);
            if (code < 1023) vin = mid_code(code + 1);
        end
        after_rise();
        start = 1'b0;
        idle_cycles(14);
        spacing_check = 1'b0;
        expect_conversions(previous, 1024, "back-to-back sweep");
        if (done_pulses - pulses != 1024)
            fail($sformatf("back-to-back sweep: %0d DONE pulses, expected 1024", done_pulses - pulses));

        // single conversions around the range and the carries
        codes = '{0, 1023, 1, 1022, 31, 32, 511, 512, 15, 16, 63, 64, 127, 128, 255, 256,
                  767, 768, 991, 992, 703, 4, 1019, 341, 682, 0, 1023};
        foreach (codes[k]) convert_one(codes[k]);

        // gaps of 0 to 3 idle cycles between pulsed conversions
        for (int gap = 0; gap < 4; gap++) begin
            previous = conversions;
            vin = mid_code(100 + gap);
            pulse_start();
            idle_cycles(12 + gap);
            vin = mid_code(900 - gap);
            #10;
            start = 1'b1;
            after_rise();
            start = 1'b0;
            idle_cycles(14);
            expect_conversions(previous, 2, $sformatf("pulsed conversions %0d cycles apart", gap));
        end

        // a START pulse too short to span a rising edge is never seen
        previous = conversions;
        @(negedge clk);
        #10;
        start = 1'b1;
        #20;
        start = 1'b0;
        idle_cycles(16);
        expect_conversions(previous, 0, "START pulse between rising edges");

        // a second START pulse while busy is ignored, except in the last cycle
        for (int edge_index = 1; edge_index <= 13; edge_index++) begin
            previous = conversions;
            vin = mid_code(300 + 7 * edge_index);
            after_rise();
            start = 1'b1;
            after_rise();
            start = 1'b0;
            repeat (edge_index - 1) @(posedge clk);
            #10;
            vin = mid_code(600 + 7 * edge_index);
            start = 1'b1;
            after_rise();
            start = 1'b0;
            idle_cycles(28);
            expect_conversions(previous, edge_index == 13 ? 2 : 1,
                               $sformatf("second START pulse at edge %0d", edge_index));
        end

        // PD in every half cycle of a conversion, then a clean conversion
        for (int half = 0; half < 28; half++) begin
            vin = mid_code(1000 - 31 * half);
            after_rise();
            start = 1'b1;
            @(posedge clk);
            launch_time = $realtime;
            #10;
            start = 1'b0;
            wait_time(launch_time + half * HALF + QUARTER);
            set_pd(1'b1);
            idle_cycles(3);
            #30;
            set_pd(1'b0);
            idle_cycles(3);
            #10;
            if (en !== 1'b0 || d !== '0)
                fail($sformatf("released after PD in half cycle %0d: en %b d %b, expected both low", half, en, d));
            convert_one(17 + 37 * half);
        end

        // PD exactly at a rising and at a falling clock edge
        for (int at_fall = 0; at_fall < 2; at_fall++) begin
            vin = mid_code(555);
            after_rise();
            start = 1'b1;
            @(posedge clk);
            launch_time = $realtime;
            #10;
            start = 1'b0;
            wait_time(launch_time + (at_fall ? 9 : 8) * HALF);
            set_pd(1'b1);
            idle_cycles(2);
            #50;
            set_pd(1'b0);
            idle_cycles(3);
            convert_one(444);
        end

        // PD released across one clock period with START held high
        begin
            real offsets [8];
            offsets = '{-0.002, 0.0, 0.002, PERIOD / 8.0, PERIOD / 4.0, HALF, 5.0 * PERIOD / 8.0,
                        PERIOD - 0.002};
            foreach (offsets[k]) begin
                int sampling_edge;
                previous = conversions;
                vin = mid_code(200 + 61 * k);
                after_rise();
                set_pd(1'b1);
                start = 1'b1;
                idle_cycles(2);
                @(posedge clk);
                launch_time = $realtime;
                if (offsets[k] < 0.0)
                    wait_time(launch_time + PERIOD + offsets[k]);
                else
                    wait_time(launch_time + offsets[k]);
                set_pd(1'b0);
                sampling_edge = 0;
                while (smp !== 1'b1 && sampling_edge < 6) begin
                    @(posedge clk);
                    #0.002;
                    sampling_edge++;
                end
                if (offsets[k] == 0.0 ? sampling_edge < 2 || sampling_edge > 3 : sampling_edge != 3)
                    fail($sformatf("PD released %0.3f ns after a rising edge: first sampling at rising edge %0d",
                                   offsets[k], sampling_edge));
                $display("PD released %0.3f ns after a rising edge: first sampling at rising edge %0d after PD fell",
                         offsets[k], sampling_edge);
                @(ref_sampled);
                after_rise();
                start = 1'b0;
                idle_cycles(14);
                expect_conversions(previous, 1, $sformatf("conversion after PD released %0.3f ns after a rising edge",
                                                        offsets[k]));
            end
        end

        // unused sequencer states return to idle
        begin
            logic       busy_values [6];
            logic [3:0] count_values [6];
            logic       start_values [6];
            busy_values  = '{1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0};
            count_values = '{4'd13, 4'd14, 4'd15, 4'd13, 4'd6, 4'd9};
            start_values = '{1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1};
            foreach (busy_values[k]) begin
                previous = conversions;
                vin = mid_code(50 + 97 * k);
                after_rise();
                start = 1'b1;
                @(posedge clk);
                launch_time = $realtime;
                #10;
                start = start_values[k];
                wait_time(launch_time + 2 * (4 + k) * HALF + QUARTER);
                // a deposit, which the next clock edge overwrites
                converter.control.busy = busy_values[k];
                converter.control.count = count_values[k];
                deposit_busy = busy_values[k];
                deposit_count = count_values[k];
                ref_deposit = 1'b1;
                after_rise();
                vin = mid_code(950 - 97 * k);
                after_rise();
                start = 1'b0;
                idle_cycles(28);
                expect_conversions(previous, start_values[k] ? 1 : 0,
                                   $sformatf("after busy %b count %0d", busy_values[k], count_values[k]));
            end
        end

        // a clean conversion at the end
        convert_one(777);
        idle_cycles(4);
        report();
    end

endmodule
