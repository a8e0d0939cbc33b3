module wasp_seq #(
    parameter int N_HOLD = 20,
    parameter int N_SETTLE = 30
) (
    input  logic clk,
    input  logic en,
    output logic hold,
    output logic ready
);

    localparam int LAST = N_HOLD + N_SETTLE;
    localparam int WIDTH = $clog2(LAST + 1);

    // ready must rise within 72 cycles of en
    if (N_HOLD < 1 || N_SETTLE < 1 || 2 + LAST > 72) begin : gen_count_check
        $error("wasp_seq: counts out of range");
    end

    logic gated_clock;
    logic [1:0] sync;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;
    logic released;

    // the only gate on the clock, so a disabled macro toggles one input
    assign gated_clock = clk & en;

    assign count_next = (sync[1] && count != WIDTH'(LAST)) ? count + 1'b1 : count;

    // en low clears every flop, whatever the clock does
    always_ff @(posedge gated_clock or negedge en) begin
        if (!en) begin
            sync     <= '0;
            count    <= '0;
            released <= 1'b0;
            ready    <= 1'b0;
        end else begin
            sync     <= {sync[0], 1'b1};
            count    <= count_next;
            released <= count_next >= WIDTH'(N_HOLD);
            ready    <= count_next == WIDTH'(LAST);
        end
    end

    // hold comes from one cleared flop through an inverter, so it can't glitch
    assign hold = ~released;

endmodule
