// Controller of the Gemline MDLL, clocked by the delayed reference clk_ref.
module mdll_ctrl #(
    parameter logic [5:0]  BAND_RESET = 6'd32,   // preset registers' reset values
    parameter logic [5:0]  DAC_RESET  = 6'd32,
    parameter logic [3:0]  KI_RESET   = 4'd4,
    parameter logic [31:0] TRIM_RESET = 32'h88888888,
    parameter logic [4:0]  OFS_RESET  = 5'd16
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [7:0]  tdc_q,
    input  logic        tdc_cal,
    input  logic        div_clk,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic [5:0]  band,
    output logic [5:0]  dac,
    output logic [31:0] trim,             // cell K at [4K+3:4K]
    output logic [4:0]  ofs,
    output logic        inj_en,
    output logic        cal_tie,
    output logic        locked,
    output logic        cal_fail,
    output logic        ref_lost
);
    typedef enum logic [1:0] {
        S_RESET = 2'd0,
        S_LOCK  = 2'd1,
        S_TRACK = 2'd2
    } state_t;

    state_t             state;
    logic signed [3:0]  code;
    logic [5:0]         band_preset;
    logic [5:0]         dac_preset;
    logic [3:0]         ki;
    logic [31:0]        trim_preset;
    logic [4:0]         ofs_preset;
    logic               preset_entry;
    logic [3:0]         dac_frac;
    logic               loop_on;

    // REGISTERS
    ctrl_regs #(
        .BAND_RESET (BAND_RESET),
        .DAC_RESET  (DAC_RESET),
        .KI_RESET   (KI_RESET),
        .TRIM_RESET (TRIM_RESET),
        .OFS_RESET  (OFS_RESET)
    ) regs (
        .clk          (clk_ref),
        .rst_n        (rst_n),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_we       (reg_we),
        .reg_rdata    (reg_rdata),
        .band_preset  (band_preset),
        .dac_preset   (dac_preset),
        .ki           (ki),
        .trim_preset  (trim_preset),
        .ofs_preset   (ofs_preset),
        .preset_entry (preset_entry),
        .locked       (locked),
        .cal_fail     (cal_fail),
        .ref_lost     (ref_lost),
        .state        (state),
        .dac          (dac),
        .dac_frac     (dac_frac)
    );

    // SEQUENCER
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state  <= S_RESET;
            inj_en <= 1'b0;
            band   <= 6'd32;
            trim   <= {8{4'd8}};
            ofs    <= 5'd16;
        end else if (preset_entry) begin
            state  <= S_LOCK;
            inj_en <= 1'b1;
            band   <= band_preset;
            trim   <= trim_preset;
            ofs    <= ofs_preset;
        end else begin
            case (state)
                S_LOCK:  if (locked)  state <= S_TRACK;
                S_TRACK: if (!locked) state <= S_LOCK;
                default: ;
            endcase
        end
    end

    assign loop_on = (state != S_RESET);

    // FILTER AND LOCK
    tdc_code decode (
        .tdc_q (tdc_q),
        .code  (code)
    );

    loop_filter filter (
        .clk       (clk_ref),
        .rst_n     (rst_n),
        .enable    (loop_on),
        .load      (preset_entry),
        .load_code (dac_preset),
        .ki        (ki),
        .code      (code),
        .dac       (dac),
        .frac      (dac_frac)
    );

    // A preset entry restarts the count of good frames.
    lock_detect lock (
        .clk    (clk_ref),
        .rst_n  (rst_n),
        .enable (loop_on && !preset_entry),
        .code   (code),
        .locked (locked)
    );

    // Band search, calibration and the REF-activity check are not built, so
    // their outputs are held at the levels that leave the loop untouched.
    assign cal_tie  = 1'b0;
    assign cal_fail = 1'b0;
    assign ref_lost = 1'b0;
endmodule
