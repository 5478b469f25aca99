// Wrapper of mdll_ctrl for co-simulation in the transistor loop deck.
`timescale 1ps/1ps
module loop_logic (
    input  logic [10:0] din,              // {clk_ref, div_clk, tdc_cal, tdc_q[7:0]}
    output logic [21:0] dout,             // {band, dac, ofs, inj_en, cal_tie, locked, cal_fail, ref_lost}
    output logic [31:0] trim_out          // trim[31:0]
);
    `include "loop_preset.svh"


    logic        clk_ref;
    logic        div_clk;
    logic        rst_n;
    logic [3:0]  reg_addr  = 4'h0;
    logic [7:0]  reg_wdata = 8'h00;
    logic        reg_we    = 1'b0;
    logic [7:0]  reg_rdata;
    logic [5:0]  band;
    logic [5:0]  dac;
    logic [31:0] trim;
    logic [4:0]  ofs;
    logic        inj_en;
    logic        cal_tie;
    logic        locked;
    logic        cal_fail;
    logic        ref_lost;
    int          edges     = 0;
    int          trace;
    logic signed [3:0] code;              // the TDC word at the pins, for the trace

    // The receivers' bridges pass an unknown level while an input crosses
    // their band. On a clock that would be a second posedge, so the clocks
    // take only a clean 1. Data keep the unknown to expose a late sample.
    assign clk_ref = (din[10] === 1'b1);
    assign div_clk = (din[9] === 1'b1);

    // The preset registers come out of reset holding the preset, so the only
    // write left is the entry itself, one frame after reset.
    mdll_ctrl #(
        .BAND_RESET (PRESET_BAND),
        .DAC_RESET  (PRESET_DAC),
        .KI_RESET   (PRESET_KI),
        .TRIM_RESET (PRESET_TRIM),
        .OFS_RESET  (PRESET_OFS)
    ) dut (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .rate_sel  (1'b0),
        .tdc_q     (din[7:0]),
        .tdc_cal   (din[8]),
        .div_clk   (div_clk),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata),
        .band      (band),
        .dac       (dac),
        .trim      (trim),
        .ofs       (ofs),
        .inj_en    (inj_en),
        .cal_tie   (cal_tie),
        .locked    (locked),
        .cal_fail  (cal_fail),
        .ref_lost  (ref_lost)
    );

    assign dout     = {band, dac, ofs, inj_en, cal_tie, locked, cal_fail, ref_lost};
    assign trim_out = trim;

    // RESET AND PRESET ENTRY
    // Reset falls 1 ps in, so that the asynchronous reset sees an edge.
    initial #1 rst_n = 1'b0;

    always @(posedge clk_ref) begin
        edges <= edges + 1;
        if (edges == 1)
            rst_n <= 1'b1;

        reg_we <= (edges == 1);
        if (edges == 1)
            {reg_addr, reg_wdata} <= 12'h001;
    end

    // FRAME TRACE
    // One line a clk_ref edge once the loop runs: time in ps, the code being
    // sampled, and the DAC code, accumulator fraction and lock flag before
    // the edge takes effect.
    tdc_code trace_code (
        .tdc_q (din[7:0]),
        .code  (code)
    );

    initial trace = $fopen(TRACE_FILE, "w");

    always @(posedge clk_ref) begin
        if (inj_en) begin
            $fwrite(trace, "%0d %0d %0d %0d %0d\n", $time, code, dac, dut.dac_frac, locked);
            $fflush(trace);
        end
    end
endmodule
