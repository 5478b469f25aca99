// Integral loop filter whose saturating accumulator sets the DAC code.
module loop_filter (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              load,
    input  logic [5:0]        load_code,
    input  logic              shift,      // band step: acc moved by whole codes
    input  logic signed [6:0] shift_codes,
    input  logic [3:0]        ki,         // gain in sixteenths, 1 .. 8
    input  logic signed [3:0] code,
    output logic [5:0]        dac,
    output logic [3:0]        frac
);
    // Loads and reset start half an LSB above the code, so the first small
    // error of either sign does not move the DAC.
    localparam logic [3:0] HALF = 4'd8;

    logic        [9:0]  acc;              // unsigned, 6 integer and 4 fractional bits
    logic signed [11:0] step;
    logic signed [11:0] sum;

    assign step = shift ? $signed({shift_codes[6], shift_codes, 4'd0}) : code * $signed({1'b0, ki});
    assign sum  = $signed({2'b00, acc}) + step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            acc <= {6'd32, HALF};
        else if (load)
            acc <= {load_code, HALF};
        else if (enable || shift) begin
            if (sum < 0)
                acc <= 10'd0;
            else if (sum > 12'sd1023)
                acc <= 10'd1023;
            else
                acc <= sum[9:0];
        end
    end

    assign dac  = acc[9:4];
    assign frac = acc[3:0];
endmodule
