module sar_ctrl (
    input  logic        clk,
    input  logic        start,
    input  logic        pd,
    input  logic        comp,
    output logic        smp,
    output logic        rst,
    output logic        en,
    output logic        latch_clk,
    output logic [10:0] d,
    output logic [9:0]  dout,
    output logic        done
);

    // reset synchroniser
    logic sync_first, ready;

    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            sync_first <= 1'b0;
            ready      <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            ready      <= sync_first;
        end

    // sequencer
    logic       busy;
    logic [3:0] count;
    logic       last, launch;
    logic       busy_next;
    logic [3:0] count_next;

    assign last   = busy && count == 4'd12;
    assign launch = start && (!busy || last);

    always_comb begin
        if (launch) begin
            busy_next  = 1'b1;
            count_next = 4'd0;
        end else if (busy && count < 4'd12) begin
            busy_next  = 1'b1;
            count_next = count + 4'd1;
        end else begin
            busy_next  = 1'b0;
            count_next = 4'd0;
        end
    end

    // trial order, msb side then lsb side, d[5] never tried
    function automatic logic [3:0] trial_bit(input logic [3:0] step);
        case (step)
            4'd3:    trial_bit = 4'd10;
            4'd4:    trial_bit = 4'd9;
            4'd5:    trial_bit = 4'd8;
            4'd6:    trial_bit = 4'd7;
            4'd7:    trial_bit = 4'd6;
            4'd8:    trial_bit = 4'd4;
            4'd9:    trial_bit = 4'd3;
            4'd10:   trial_bit = 4'd2;
            4'd11:   trial_bit = 4'd1;
            4'd12:   trial_bit = 4'd0;
            default: trial_bit = 4'd15;
        endcase
    endfunction

    logic [10:0] d_next;

    // the msb side keeps its code after a conversion and meets vin again only at the next
    // sampling, because plates that fall while the top reset closes take the top below VSS.
    // The lsb side is cleared as x is reset, as at a launch. en stays high until the next
    // launch, so the held code stays driven, and falls with PD, so the msb plates float
    // while the top reset closes.
    // The launch loads the msb trial code while en is low, so that en alone changes at half
    // cycle 6. If d10 rose there as well, a skew of d10 behind en would let the bm4
    // pull-down conduct while the other msb-side plates fall.
    always_comb begin
        d_next = d;
        if (launch) begin
            d_next = '0;
            d_next[10] = 1'b1;
        end else if (!busy_next) begin
            d_next[4:0] = '0;
        end else begin
            if (trial_bit(count) != 4'd15)
                d_next[trial_bit(count)] = comp;
            if (trial_bit(count_next) != 4'd15)
                d_next[trial_bit(count_next)] = 1'b1;
        end
        d_next[5] = 1'b0;
    end

    // registered outputs
    logic active, latch_enable, released;

    always_ff @(posedge clk or negedge ready)
        if (!ready) begin
            busy         <= 1'b0;
            count        <= 4'd0;
            smp          <= 1'b0;
            active       <= 1'b0;
            latch_enable <= 1'b0;
            en           <= 1'b0;
            d            <= '0;
            dout         <= '0;
            done         <= 1'b0;
        end else begin
            busy         <= busy_next;
            count        <= count_next;
            smp          <= busy_next && count_next < 4'd3;
            active       <= busy_next && count_next != 4'd0;
            latch_enable <= busy_next && count_next >= 4'd3;
            en           <= busy_next ? count_next >= 4'd3 : en;
            d            <= d_next;
            done         <= last;
            if (last)
                dout <= {d[10:6], d[4:1], comp};
        end

    // the top plate is released by a negedge flop at half cycle 5 and held
    // by active, so rst rises again on the rising edge that ends the conversion
    always_ff @(negedge clk or negedge ready)
        if (!ready)
            released <= 1'b0;
        else
            released <= (busy && count == 4'd2) || (released && active);

    assign rst = !(released && active);

    // latch_clk gates the clk-low half with a posedge-registered enable, so
    // the enable only moves while clk is high and the gate cannot glitch
    assign latch_clk = latch_enable && !clk;

endmodule
