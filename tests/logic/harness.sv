// Clocks and boundary of mdll_ctrl for the frame-level cocotb bench.
`timescale 1ps/1fs
module logic_harness #(
    parameter int CAL_FRAMES_LOG2 = 17
);
    localparam real CLK_REF_DELAY = 2700.0;   // REF to clk_ref (ps), as div_sel places it

    // SET BY THE BENCH
    logic        rst_n      = 1'b1;
    logic        rate_sel   = 1'b0;
    logic [8:0]  tdc_word   = 9'h00F;         // {tdc_cal, tdc_q}
    logic [3:0]  reg_addr   = 4'h0;
    logic [7:0]  reg_wdata  = 8'h00;
    logic        reg_we     = 1'b0;
    int          ref_period = 12800000;      // fs
    int          div_period = 12800000;      // fs, eight ring periods
    int          div_delay  = 0;             // fs
    logic [1:0]  ref_mode   = 2'd0;          // 0 running, 1 stopped low, 2 stuck high

    // SEEN BY THE BENCH
    logic        ref_clk    = 1'b0;
    logic        clk_ref;
    logic        div_clk    = 1'b0;
    realtime     last_ref_rise = 0;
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
    logic [53:0] observed;

    mdll_ctrl #(
        .CAL_FRAMES_LOG2 (CAL_FRAMES_LOG2)
    ) dut (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .rate_sel  (rate_sel),
        .tdc_q     (tdc_word[7:0]),
        .tdc_cal   (tdc_word[8]),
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

    assign observed = {trim, band, dac, ofs, inj_en, cal_tie, locked, cal_fail, ref_lost};

    // REFERENCE
    // A change of mode takes effect at the next rising edge, so a stop
    // always follows a whole cycle.
    always begin
        if (ref_mode == 2'd0) begin
            ref_clk = 1'b1;
            last_ref_rise = $realtime;
            #(ref_period * 0.5e-3);
            ref_clk = 1'b0;
            #(ref_period * 0.5e-3);
        end else begin
            if (ref_mode == 2'd2 && !ref_clk)
                last_ref_rise = $realtime;
            ref_clk = (ref_mode == 2'd2);
            @(ref_mode);
        end
    end

    assign #(CLK_REF_DELAY) clk_ref = ref_clk;

    // DIVIDED RING
    // div_delay lengthens the next low half once, to move the phase.
    always begin
        #(div_period * 0.5e-3);
        div_clk = ~div_clk;
        if (!div_clk && div_delay != 0) begin
            #(div_delay * 1e-3);
            div_delay = 0;
        end
    end
endmodule
