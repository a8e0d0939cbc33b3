`timescale 1ns / 1ps

module seq_model #(
    parameter int N_HOLD = 20,
    parameter int N_SETTLE = 30
) (
    input  logic clk,
    input  logic en,
    output logic hold,
    output logic ready
);

    localparam int RELEASE = 2 + N_HOLD;
    localparam int READY = RELEASE + N_SETTLE;

    // rising edges of clk and en since en rose, counted up to READY
    int edges = 0;

    // the clock reaches the flops through an AND with en, so en rising while clk is high is
    // an edge too
    always @(posedge clk) begin
        if (en === 1'b1 && edges < READY) edges++;
    end

    always @(posedge en) begin
        if (clk === 1'b1 && edges < READY) edges++;
    end

    always @(en) begin
        if (en !== 1'b1) edges = 0;
    end

    assign hold = !(en === 1'b1 && edges >= RELEASE);
    assign ready = en === 1'b1 && edges >= READY;

endmodule
