// TDC reading decoder
`timescale 1ns / 1ps

module cdc_tdc_decode (
    input  logic [14:0] q,
    input  logic [6:0]  turns,
    input  logic        corr,
    output logic [11:0] reading
);

    localparam logic [14:0] RING_REST = 15'h5555;

    logic [14:0] flipped;
    logic [3:0]  ones;
    logic        second_half;
    logic [4:0]  position;
    logic [6:0]  whole_turns;

    // Find the stages that left their rest level. Each sampling flip-flop gives out the inverse of its
    // stage's level.
    assign flipped = ~q ^ RING_REST;

    always_comb begin
        ones = '0;
        for (int index = 0; index < 15; index++)
            ones = ones + 4'(flipped[index]);
    end

    // Take the half turn from the last stage, whose rising edge ends a turn
    assign second_half = flipped[14];
    assign position    = second_half ? 5'd30 - 5'(ones) : 5'(ones);

    // Take off the turn that the counter counted 22 stage delays into it
    always_comb begin
        whole_turns = turns;
        if (second_half && corr)
            whole_turns = (turns == 7'd0) ? 7'd0 : turns - 7'd1;
    end

    assign reading = 12'd30 * 12'(whole_turns) + 12'(position);

endmodule
