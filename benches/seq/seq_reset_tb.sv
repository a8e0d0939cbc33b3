`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real HALF = 10.0;
    // the cells' unit delays settle within four levels, so each sample waits this long
    localparam real SETTLE = 5.0;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic running = 1'b1;
    wire hold, ready;

    wasp_seq dut (.clk, .en, .hold, .ready);

    initial forever begin
        #HALF;
        if (running) clk = ~clk;
    end

    // samples
    bit sampling = 1'b0;
    int samples = 0;
    int unknown_outputs = 0;

    task automatic sample();
        samples++;
        if ($isunknown(hold)) unknown_outputs++;
        if ($isunknown(ready)) unknown_outputs++;
    endtask

    always @(clk or en) begin
        if (sampling) fork
            begin
                #SETTLE;
                sample();
            end
        join_none
    end

    // every output change too, once the clear has reached both outputs
    bit watching = 1'b0;

    always @(hold or ready) begin
        if (watching) sample();
    end

    // stimulus
    task automatic after_rise(input real offset);
        @(posedge clk);
        #offset;
    endtask

    task automatic after_fall(input real offset);
        @(negedge clk);
        #offset;
    endtask

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic pulse_low(input real offset, input real width);
        after_rise(offset);
        en = 1'b0;
        #width;
        en = 1'b1;
    endtask

    initial begin
        // power-up: every flop unknown while en is undriven
        #1.0;
        if (!$isunknown(hold) || !$isunknown(ready))
            $fatal(1, "outputs known before reset: hold %b, ready %b", hold, ready);
        edges(3);
        after_rise(3.0);
        sampling = 1'b1;
        en = 1'b0;
        #SETTLE;
        watching = 1'b1;
        edges(10);

        // full sequences, enabled with clk low and with clk high
        after_fall(5.0);
        en = 1'b1;
        edges(80);
        after_rise(5.0);
        en = 1'b0;
        edges(5);
        after_rise(5.0);
        en = 1'b1;
        edges(80);

        // en falls during hold, glitches during hold and after ready
        after_rise(5.0);
        en = 1'b0;
        edges(3);
        after_fall(5.0);
        en = 1'b1;
        edges(10);
        after_fall(5.0);
        en = 1'b0;
        edges(3);
        after_fall(5.0);
        en = 1'b1;
        edges(10);
        pulse_low(15.0, 20.0);
        edges(10);
        pulse_low(18.0, 4.0);
        edges(10);
        pulse_low(12.0, 4.0);
        edges(10);
        pulse_low(4.0, 0.3);
        edges(80);
        pulse_low(15.0, 20.0);
        edges(80);
        pulse_low(18.0, 4.0);
        edges(80);
        pulse_low(12.0, 4.0);
        edges(80);
        pulse_low(4.0, 0.3);
        edges(80);

        // clock held low and high during hold
        after_rise(5.0);
        en = 1'b0;
        edges(3);
        after_fall(5.0);
        en = 1'b1;
        edges(10);
        after_fall(1.0);
        running = 1'b0;
        #500.0;
        running = 1'b1;
        after_rise(1.0);
        running = 1'b0;
        #500.0;
        running = 1'b1;
        edges(80);

        sampling = 1'b0;
        watching = 1'b0;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "time-out");
    end

endmodule
