// Register port of the MDLL controller, written on clk_ref.
module ctrl_regs #(
    parameter logic [5:0]  BAND_RESET = 6'd32,
    parameter logic [5:0]  DAC_RESET  = 6'd32,
    parameter logic [3:0]  KI_RESET   = 4'd3,
    parameter logic [31:0] TRIM_RESET = 32'h88888888,
    parameter logic [4:0]  OFS_RESET  = 5'd16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,

    output logic [5:0]  band_preset,
    output logic [5:0]  dac_preset,
    output logic [3:0]  ki,
    output logic [31:0] trim_preset,
    output logic [4:0]  ofs_preset,
    output logic        preset_entry,     // CTRL strobes, one clk_ref cycle, same edge as the write
    output logic        cold_start,
    output logic        relock,
    output logic        stop,
    output logic        auto_relock,
    output logic        recalibrate,

    input  logic        band_result,      // band search's band into BAND
    input  logic        cal_result,       // calibrated trims and offset into TRIM and OFS
    input  logic        locked,
    input  logic        cal_fail,
    input  logic        ref_lost,
    input  logic        lock_lost,        // events, held until cleared
    input  logic        ref_returned,
    input  logic [2:0]  state,
    input  logic [5:0]  band,
    input  logic [31:0] trim,
    input  logic [4:0]  ofs,
    input  logic [5:0]  dac,
    input  logic [3:0]  dac_frac,
    input  logic [5:0]  step_codes
);
    // ADDRESS MAP
    localparam logic [3:0] ADDR_CTRL    = 4'h0;
    localparam logic [3:0] ADDR_BAND    = 4'h1;
    localparam logic [3:0] ADDR_DAC     = 4'h2;
    localparam logic [3:0] ADDR_KI      = 4'h3;
    localparam logic [3:0] ADDR_TRIM01  = 4'h4;
    localparam logic [3:0] ADDR_TRIM23  = 4'h5;
    localparam logic [3:0] ADDR_TRIM45  = 4'h6;
    localparam logic [3:0] ADDR_TRIM67  = 4'h7;
    localparam logic [3:0] ADDR_OFS     = 4'h8;
    localparam logic [3:0] ADDR_CONFIG  = 4'h9;
    localparam logic [3:0] ADDR_STEP    = 4'hA;
    localparam logic [3:0] ADDR_BANDNOW = 4'hB;
    localparam logic [3:0] ADDR_STATUS  = 4'hC;
    localparam logic [3:0] ADDR_DACNOW  = 4'hD;
    localparam logic [3:0] ADDR_FRAC    = 4'hE;

    logic [3:0] ki_written;
    logic [7:0] trim_pair [4];            // cells 2N and 2N+1 in register N
    logic [1:0] pair;
    logic       ctrl_write;
    logic       lock_lost_seen;
    logic       ref_lost_seen;
    logic       write_enable;
    logic       write_clk;

    assign pair       = reg_addr[1:0];
    assign ctrl_write = reg_we && (reg_addr == ADDR_CTRL);

    assign ki_written = (reg_wdata[3:0] == 4'd0) ? 4'd1 :
                        (reg_wdata[3:0] > 4'd8)  ? 4'd8 : reg_wdata[3:0];

    // WRITES, GATED BETWEEN THEM
    // A register write wins over a result arriving on the same edge.
    assign write_enable = reg_we | band_result | cal_result;

    clock_gate write_gate (
        .clk    (clk),
        .enable (write_enable),
        .gclk   (write_clk)
    );

    always_ff @(posedge write_clk or negedge rst_n) begin
        if (!rst_n) begin
            band_preset <= BAND_RESET;
            dac_preset  <= DAC_RESET;
            ki          <= KI_RESET;
            for (int n = 0; n < 4; n++)
                trim_pair[n] <= TRIM_RESET[8 * n +: 8];
            ofs_preset  <= OFS_RESET;
            auto_relock <= 1'b1;
            recalibrate <= 1'b0;
        end else begin
            if (band_result)
                band_preset <= band;
            if (cal_result) begin
                for (int n = 0; n < 4; n++)
                    trim_pair[n] <= trim[8 * n +: 8];
                ofs_preset <= ofs;
            end
            if (reg_we) begin
                case (reg_addr)
                    ADDR_BAND:   band_preset     <= reg_wdata[5:0];
                    ADDR_DAC:    dac_preset      <= reg_wdata[5:0];
                    ADDR_KI:     ki              <= ki_written;
                    ADDR_TRIM01,
                    ADDR_TRIM23,
                    ADDR_TRIM45,
                    ADDR_TRIM67: trim_pair[pair] <= reg_wdata;
                    ADDR_OFS:    ofs_preset      <= reg_wdata[4:0];
                    ADDR_CONFIG: {recalibrate, auto_relock} <= reg_wdata[1:0];
                    default: ;
                endcase
            end
        end
    end

    assign trim_preset  = {trim_pair[3], trim_pair[2], trim_pair[1], trim_pair[0]};
    assign preset_entry = ctrl_write && reg_wdata[0];
    assign cold_start   = ctrl_write && reg_wdata[1];
    assign relock       = ctrl_write && reg_wdata[2];
    assign stop         = ctrl_write && reg_wdata[3];

    // EVENT FLAGS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock_lost_seen <= 1'b0;
            ref_lost_seen  <= 1'b0;
        end else begin
            if (lock_lost)
                lock_lost_seen <= 1'b1;
            else if (ctrl_write && reg_wdata[4])
                lock_lost_seen <= 1'b0;
            if (ref_returned)
                ref_lost_seen <= 1'b1;
            else if (ctrl_write && reg_wdata[4])
                ref_lost_seen <= 1'b0;
        end
    end

    // READS
    always_comb begin
        case (reg_addr)
            ADDR_BAND:    reg_rdata = {2'b00, band_preset};
            ADDR_DAC:     reg_rdata = {2'b00, dac_preset};
            ADDR_KI:      reg_rdata = {4'h0, ki};
            ADDR_TRIM01,
            ADDR_TRIM23,
            ADDR_TRIM45,
            ADDR_TRIM67:  reg_rdata = trim_pair[pair];
            ADDR_OFS:     reg_rdata = {3'h0, ofs_preset};
            ADDR_CONFIG:  reg_rdata = {6'h00, recalibrate, auto_relock};
            ADDR_STEP:    reg_rdata = {2'b00, step_codes};
            ADDR_BANDNOW: reg_rdata = {2'b00, band};
            ADDR_STATUS:  reg_rdata = {state, ref_lost_seen, lock_lost_seen, ref_lost, cal_fail, locked};
            ADDR_DACNOW:  reg_rdata = {2'b00, dac};
            ADDR_FRAC:    reg_rdata = {4'h0, dac_frac};
            default:      reg_rdata = 8'h00;
        endcase
    end
endmodule
