// Register port of the MDLL controller, written on clk_ref.
module ctrl_regs #(
    parameter logic [5:0]  BAND_RESET = 6'd32,
    parameter logic [5:0]  DAC_RESET  = 6'd32,
    parameter logic [3:0]  KI_RESET   = 4'd4,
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
    output logic        preset_entry,     // one clk_ref cycle, same edge as the write

    input  logic        locked,
    input  logic        cal_fail,
    input  logic        ref_lost,
    input  logic [1:0]  state,
    input  logic [5:0]  dac,
    input  logic [3:0]  dac_frac
);
    // ADDRESS MAP
    localparam logic [3:0] ADDR_CTRL   = 4'h0;
    localparam logic [3:0] ADDR_BAND   = 4'h1;
    localparam logic [3:0] ADDR_DAC    = 4'h2;
    localparam logic [3:0] ADDR_KI     = 4'h3;
    localparam logic [3:0] ADDR_TRIM01 = 4'h4;
    localparam logic [3:0] ADDR_TRIM23 = 4'h5;
    localparam logic [3:0] ADDR_TRIM45 = 4'h6;
    localparam logic [3:0] ADDR_TRIM67 = 4'h7;
    localparam logic [3:0] ADDR_OFS    = 4'h8;
    localparam logic [3:0] ADDR_STATUS = 4'hC;
    localparam logic [3:0] ADDR_DACNOW = 4'hD;
    localparam logic [3:0] ADDR_FRAC   = 4'hE;

    logic [3:0] ki_written;
    logic [7:0] trim_pair [4];            // cells 2N and 2N+1 in register N
    logic [1:0] pair;

    assign pair = reg_addr[1:0];

    assign ki_written = (reg_wdata[3:0] == 4'd0) ? 4'd1 :
                        (reg_wdata[3:0] > 4'd8)  ? 4'd8 : reg_wdata[3:0];

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band_preset <= BAND_RESET;
            dac_preset  <= DAC_RESET;
            ki          <= KI_RESET;
            for (int n = 0; n < 4; n++)
                trim_pair[n] <= TRIM_RESET[8 * n +: 8];
            ofs_preset  <= OFS_RESET;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_BAND:   band_preset        <= reg_wdata[5:0];
                ADDR_DAC:    dac_preset         <= reg_wdata[5:0];
                ADDR_KI:     ki                 <= ki_written;
                ADDR_TRIM01,
                ADDR_TRIM23,
                ADDR_TRIM45,
                ADDR_TRIM67: trim_pair[pair] <= reg_wdata;
                ADDR_OFS:    ofs_preset         <= reg_wdata[4:0];
                default: ;
            endcase
        end
    end

    assign trim_preset  = {trim_pair[3], trim_pair[2], trim_pair[1], trim_pair[0]};
    assign preset_entry = reg_we && (reg_addr == ADDR_CTRL) && reg_wdata[0];

    // READS
    always_comb begin
        case (reg_addr)
            ADDR_BAND:   reg_rdata = {2'b00, band_preset};
            ADDR_DAC:    reg_rdata = {2'b00, dac_preset};
            ADDR_KI:     reg_rdata = {4'h0, ki};
            ADDR_TRIM01,
            ADDR_TRIM23,
            ADDR_TRIM45,
            ADDR_TRIM67: reg_rdata = trim_pair[pair];
            ADDR_OFS:    reg_rdata = {3'h0, ofs_preset};
            ADDR_STATUS: reg_rdata = {state, 3'b000, ref_lost, cal_fail, locked};
            ADDR_DACNOW: reg_rdata = {2'b00, dac};
            ADDR_FRAC:   reg_rdata = {4'h0, dac_frac};
            default:     reg_rdata = 8'h00;
        endcase
    end
endmodule
