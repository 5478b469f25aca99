// Latch-based clock gate, the form that the flow maps to the kit's gate cell.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);
    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched <= enable;
    end

    assign gclk = clk & enable_latched;
endmodule
