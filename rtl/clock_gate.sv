// Latch-based clock gate, or the kit's gate cell where the flow defines SKY130_CELLS.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);
`ifdef SKY130_CELLS
    sky130_fd_sc_hd__dlclkp_1 kit_gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gclk)
    );
`else
    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched <= enable;
    end

    assign gclk = clk & enable_latched;
`endif
endmodule
