// Latch-based clock gate
`timescale 1ns / 1ps

module cdc_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    // Hold the enable while the clock is high, so the gated clock cannot glitch
    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;

endmodule
