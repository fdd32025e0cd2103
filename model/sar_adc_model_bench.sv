`timescale 1ns / 1ps

// drives the model as the convert bench drives the macro, with START held high
//   +mode=transitions   every code-transition level by bisection, in lsb of vref/1024
//   +mode=sine          coherent sine record, one code a line
//   +mode=dc            the inputs of +inputs (volts, one a line), one code a line
//   +mode=levels        the transition levels of the codes in +codes (one a line), by bisection
// results go to +record; model parameters pass straight through to sar_adc_model
module sar_adc_model_bench;
    localparam real CLOCK_PERIOD = 1000.0 / 6.5;

    logic clk = 1'b0;
    logic start = 1'b0;
    logic pd = 1'b1;
    real vin = 0.0;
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

    always #(CLOCK_PERIOD / 2) clk = !clk;

    function automatic real plusarg(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return fallback;
    endfunction

    // vin is set right after DONE and sampled 2.5 clock cycles later, in the conversion
    // that the same clock edge has started
    task automatic convert(input real level, output int code);
        vin = level;
        @(posedge done);
        #1;
        code = dout;
    endtask

    // narrows below and above to the transition into target and records its middle
    task automatic bisect(input int record, input int target, inout real below, inout real above,
                          input real width, input real lsb);
        real middle;
        int code;

        while (above - below > width) begin
            middle = (below + above) / 2.0;
            convert(middle, code);
            if (code >= target)
                above = middle;
            else
                below = middle;
        end
        $fdisplay(record, "transition %0d %.7f", target, (below + above) / 2.0 / lsb);
    endtask

    task automatic find_transitions(input int record, input real vref, input real resolution);
        real lsb, below, above, step;
        int code;

        lsb = vref / 1024.0;
        below = -0.1 * vref;
        convert(below, code);
        if (code != 0) $fatal(1, "bench: code %0d at %f V, not 0", code, below);
        convert(1.1 * vref, code);
        if (code != 1023) $fatal(1, "bench: code %0d at %f V, not 1023", code, 1.1 * vref);

        $fdisplay(record, "resolution %g", resolution);

        // below always converts under the code searched, so it starts the next search
        for (int target = 1; target < 1024; target++) begin
            step = 2.0 * lsb;
            forever begin
                above = below + step;
                convert(above, code);
                if (code >= target) break;
                below = above;
                step = 2.0 * step;
                if (above > 1.1 * vref) $fatal(1, "bench: code %0d never reached", target);
            end

            bisect(record, target, below, above, resolution * lsb, lsb);
        end
    endtask

    // each code is bisected over the whole input range on its own, so the codes may come in any order
    task automatic find_levels(input int record, input real vref, input real resolution, input string codes);
        int file, target, code, count;
        real lsb, below, above;

        lsb = vref / 1024.0;
        file = $fopen(codes, "r");
        if (file == 0) $fatal(1, "bench: cannot open %s", codes);
        $fdisplay(record, "resolution %g", resolution);
        count = 0;
        while ($fscanf(file, "%d", target) == 1) begin
            if (target < 1 || target > 1023) $fatal(1, "bench: no transition to code %0d", target);
            below = -0.1 * vref;
            above = 1.1 * vref;
            convert(below, code);
            if (code >= target) $fatal(1, "bench: code %0d at %f V, not under %0d", code, below, target);
            convert(above, code);
            if (code < target) $fatal(1, "bench: code %0d at %f V, not %0d or more", code, above, target);
            bisect(record, target, below, above, resolution * lsb, lsb);
            count++;
        end
        if (!$feof(file)) $fatal(1, "bench: cannot read code %0d of %s", count + 1, codes);
        $fclose(file);
        if (count == 0) $fatal(1, "bench: no codes in %s", codes);
    endtask

    task automatic convert_sine(input int record, input real vref);
        int samples, cycles, settle, code;
        real amplitude;

        samples = 4096;
        cycles = 409;
        settle = 2;
        amplitude = vref / 2.0 * 10.0 ** (plusarg("amplitude_dbfs", -0.5) / 20.0);
        for (int n = -settle; n < samples; n++) begin
            convert(vref / 2.0 + amplitude * $sin(6.283185307179586 * cycles * n / samples), code);
            if (n >= 0) $fdisplay(record, "%0d", code);
        end
    endtask

    task automatic convert_list(input int record, input string inputs);
        int file, code, count;
        real level;

        file = $fopen(inputs, "r");
        if (file == 0) $fatal(1, "bench: cannot open %s", inputs);
        count = 0;
        while ($fscanf(file, "%f", level) == 1) begin
            convert(level, code);
            $fdisplay(record, "%0d", code);
            count++;
        end
        if (!$feof(file)) $fatal(1, "bench: cannot read input %0d of %s", count + 1, inputs);
        $fclose(file);
        if (count == 0) $fatal(1, "bench: no inputs in %s", inputs);
    endtask

    initial begin
        string mode, record_path, inputs, codes;
        int record;
        real vref;

        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "bench: no +mode");
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "bench: no +record");
        vref = plusarg("vref", 1.2);
        record = $fopen(record_path, "w");
        if (record == 0) $fatal(1, "bench: cannot write %s", record_path);

        // as the convert bench: PD falls at 100 ns, START rises at 950 ns
        #100 pd = 1'b0;
        #850 start = 1'b1;

        if (mode == "transitions") begin
            find_transitions(record, vref, plusarg("resolution", 1.0e-4));
        end else if (mode == "sine") begin
            convert_sine(record, vref);
        end else if (mode == "dc") begin
            if (!$value$plusargs("inputs=%s", inputs)) $fatal(1, "bench: no +inputs");
            convert_list(record, inputs);
        end else if (mode == "levels") begin
            if (!$value$plusargs("codes=%s", codes)) $fatal(1, "bench: no +codes");
            find_levels(record, vref, plusarg("resolution", 1.0e-4), codes);
        end else begin
            $fatal(1, "bench: unknown mode %s", mode);
        end

        $fclose(record);
        $display("bench: %s done", mode);
        $finish;
    end

endmodule
