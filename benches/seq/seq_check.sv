`timescale 1ns / 1ps

module seq_check #(
    parameter int N_HOLD = 20,
    parameter int N_SETTLE = 30,
    parameter int SEED = 1,
    parameter int RANDOM_STEPS = 300
) (
    output int failures,
    output int checks,
    output bit done
);

    localparam int RELEASE = 2 + N_HOLD;
    localparam int READY = RELEASE + N_SETTLE;
    localparam real HALF = 10.0;
    localparam real PERIOD = 2.0 * HALF;
    // outputs are compared this long after every clock or en event, so every stimulus event
    // keeps at least 0.2 ns from a clock tick
    localparam real SETTLE = 0.1;
    localparam int REPORTED = 10;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic running = 1'b1;
    logic hold, ready;
    logic model_hold, model_ready;

    wasp_seq #(.N_HOLD(N_HOLD), .N_SETTLE(N_SETTLE)) dut (.clk, .en, .hold, .ready);
    seq_model #(.N_HOLD(N_HOLD), .N_SETTLE(N_SETTLE)) model (
        .clk, .en, .hold(model_hold), .ready(model_ready)
    );

    string step = "power-up";
    bit checking = 1'b0;
    int seed = SEED;
    event stopped_tick;

    initial begin
        failures = 0;
        checks = 0;
        done = 1'b0;
    end

    // clock ticks every half period, and a stopped clock keeps its level
    initial forever begin
        #HALF;
        if (running) clk = ~clk;
        else -> stopped_tick;
    end

    // comparison with the model
    int hold_changes = 0;
    int ready_changes = 0;
    logic last_hold, last_ready;

    always @(hold) hold_changes++;
    always @(ready) ready_changes++;

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORTED)
            $display("N_HOLD %0d N_SETTLE %0d, %s, %0.1f ns: %s", N_HOLD, N_SETTLE, step, $realtime, what);
    endtask

    task automatic compare();
        checks += 4;
        if (hold !== model_hold) fail($sformatf("hold is %b, model %b", hold, model_hold));
        if (ready !== model_ready) fail($sformatf("ready is %b, model %b", ready, model_ready));

        // between two checks an output may step once, or stay
        if (hold_changes != int'(hold !== last_hold)) fail($sformatf("hold changed %0d times", hold_changes));
        if (ready_changes != int'(ready !== last_ready)) fail($sformatf("ready changed %0d times", ready_changes));
        hold_changes = 0;
        ready_changes = 0;
        last_hold = hold;
        last_ready = ready;
    endtask

    always @(clk or en or stopped_tick) begin
        if (checking) fork
            begin
                #SETTLE;
                compare();
            end
        join_none
    end

    // times of the last hold release and ready
    realtime hold_fell = 0.0;
    realtime ready_rose = 0.0;

    always @(negedge hold) hold_fell = $realtime;
    always @(posedge ready) ready_rose = $realtime;

    // stimulus
    task automatic set_en(input logic value);
        real phase;
        phase = $realtime - HALF * $floor($realtime / HALF);
        if (phase < 0.2 || phase > HALF - 0.2) fail("testbench error: en changes on a clock tick");
        en = value;
    endtask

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

    task automatic expect_time(input string what, input realtime seen, input realtime expected);
        checks++;
        if (seen < expected - 0.5 || seen > expected + 0.5)
            fail($sformatf("%s at %0.1f ns, expected at %0.1f ns", what, seen, expected));
    endtask

    // en rises 5 ns into the low or high phase, and hold and ready change on counted edges.
    // With clk high, en rising is itself the first edge, so the later ones come as if counted
    // from the clk edge before it.
    task automatic enable_timed(input string name, input bit clock_high, input bit print);
        realtime first_edge;
        step = name;
        if (clock_high) begin
            after_rise(5.0);
            set_en(1'b1);
            first_edge = $realtime - 5.0;
        end else begin
            after_fall(5.0);
            set_en(1'b1);
            first_edge = $realtime + 5.0;
        end
        edges(READY + 5);
        expect_time("hold falls", hold_fell, first_edge + (RELEASE - 1) * PERIOD);
        expect_time("ready rises", ready_rose, first_edge + (READY - 1) * PERIOD);
        if (print)
            $display("N_HOLD %0d N_SETTLE %0d, %s: hold falls at edge %0.2f, ready rises at edge %0.2f (expected %0d and %0d)",
                     N_HOLD, N_SETTLE, name, (hold_fell - first_edge) / PERIOD + 1.0,
                     (ready_rose - first_edge) / PERIOD + 1.0, RELEASE, READY);
    endtask

    task automatic enable(input string name);
        step = name;
        after_fall(5.0);
        set_en(1'b1);
    endtask

    task automatic disable_for(input string name, input int count);
        step = name;
        after_rise(5.0);
        set_en(1'b0);
        edges(count);
    endtask

    // en low for width ns, from offset ns after a rising edge
    task automatic pulse_low(input string name, input real offset, input real width);
        step = name;
        after_rise(offset);
        set_en(1'b0);
        #width;
        set_en(1'b1);
    endtask

    task automatic glitch(input int index, input string when);
        case (index)
            0: pulse_low({"one-clock glitch ", when}, 15.0, PERIOD);
            1: pulse_low({"4 ns glitch across a rising edge ", when}, 18.0, 4.0);
            2: pulse_low({"4 ns glitch between edges ", when}, 12.0, 4.0);
            3: pulse_low({"0.3 ns glitch with clk high ", when}, 4.0, 0.3);
        endcase
    endtask

    task automatic stop_clock(input string name, input bit level, input real duration);
        step = name;
        if (level) after_rise(1.0);
        else after_fall(1.0);
        running = 1'b0;
        #duration;
        running = 1'b1;
    endtask

    // en pulsed low while the clock is stopped: with clk high, en rising is an edge
    task automatic stop_clock_pulse(input string name, input bit level);
        step = name;
        if (level) after_rise(1.0);
        else after_fall(1.0);
        running = 1'b0;
        #100.0;
        set_en(1'b0);
        #100.0;
        set_en(1'b1);
        #300.0;
        running = 1'b1;
    endtask

    function automatic int pick(input int low, input int high);
        int value;
        value = $random(seed);
        if (value < 0) value = -value;
        return low + value % (high - low + 1);
    endfunction

    task automatic off_tick();
        real phase;
        phase = $realtime - HALF * $floor($realtime / HALF);
        if (phase < 0.2 || phase > HALF - 0.2) #0.5;
    endtask

    task automatic random_enables(input int count);
        step = "random en";
        repeat (count) begin
            case (pick(0, 7))
                0, 1, 2: begin
                    edges(pick(0, READY + 8));
                    #(pick(1, 39) * 0.5);
                end
                3: #(pick(1, 40) * 0.5);
                4: begin
                    running = 1'b0;
                    #(pick(1, 30) * 10.0 + 3.0);
                    off_tick();
                    set_en(~en);
                    #(pick(1, 30) * 10.0 + 3.0);
                    running = 1'b1;
                end
                default: begin
                    edges(pick(0, 4));
                    #(pick(1, 39) * 0.5);
                end
            endcase
            off_tick();
            set_en(~en);
        end
    endtask

    initial begin
        // power-up: en unknown, then low with the clock running
        #3.0;
        set_en(1'b0);
        #1.0;
        last_hold = hold;
        last_ready = ready;
        hold_changes = 0;
        ready_changes = 0;
        checking = 1'b1;
        compare();
        edges(3);

        // full sequence, then a long stay enabled past any counter wrap
        enable_timed("enable", 1'b0, 1'b1);
        edges(200);

        disable_for("en falls after ready", 5);
        enable_timed("enable with clk high", 1'b1, 1'b1);

        disable_for("en falls after ready", 5);
        enable_timed("enable", 1'b0, 1'b0);
        disable_for("en falls after ready", 5);
        enable("enable");
        edges(RELEASE / 2);
        disable_for("en falls during hold", 5);
        enable_timed("enable after en fell during hold", 1'b0, 1'b0);

        // glitches during hold and after ready
        for (int index = 0; index < 4; index++) begin
            disable_for("disable", 3);
            enable("enable");
            edges(RELEASE / 2);
            glitch(index, "during hold");
            edges(READY + 5);
            glitch(index, "after ready");
            edges(READY + 5);
        end

        // stopped clock, low and high, during hold and after ready
        disable_for("disable", 3);
        enable("enable");
        edges(RELEASE / 2);
        stop_clock("clk held low during hold", 1'b0, 500.0);
        stop_clock("clk held high during hold", 1'b1, 500.0);
        edges(READY + 5);
        stop_clock("clk held low after ready", 1'b0, 500.0);
        stop_clock("clk held high after ready", 1'b1, 500.0);
        edges(5);
        stop_clock_pulse("en pulsed low with clk held low", 1'b0);
        edges(READY + 5);
        stop_clock_pulse("en pulsed low with clk held high", 1'b1);
        edges(READY + 5);

        random_enables(RANDOM_STEPS);
        edges(READY + 5);
        checking = 1'b0;
        #1.0;
        done = 1'b1;
    end

endmodule
