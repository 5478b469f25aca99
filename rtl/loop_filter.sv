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
    input  logic [7:0]        tdc_q,      // thermometer, q[k] set when the code is above k - 4
    output logic [5:0]        dac,
    output logic [3:0]        frac
);
    // Loads and reset start half an LSB above the code, so the first small
    // error of either sign does not move the DAC.
    localparam logic [3:0] HALF = 4'd8;

    logic [9:0] acc;                       // unsigned, 6 integer and 4 fractional bits
    logic [9:0] next [9];                  // acc after a code of c - 4, saturated
    logic [9:0] shifted;
    logic [8:0] pick;
    logic [9:0] picked;

    function automatic logic [9:0] saturate(input logic signed [11:0] sum);
        if (sum < 0)
            return 10'd0;
        else if (sum > 12'sd1023)
            return 10'd1023;
        else
            return sum[9:0];
    endfunction

    // LOOK-AHEAD
    // The TDC's code arrives about a nanosecond before clk_ref, too late for
    // a decode and an add. Every possible next value is formed from acc over
    // the frame, and the code only selects one of them.
    always_comb begin
        for (int c = 0; c < 9; c++)
            next[c] = saturate($signed({2'b00, acc}) + (c - 4) * $signed({8'd0, ki}));
        shifted = saturate($signed({2'b00, acc}) + $signed({shift_codes[6], shift_codes, 4'd0}));
    end

    // Each thermometer bit steers one branch of a search over the count of
    // ones, so every bit reaches the select through one gate. A bubble moves
    // the pick by at most the bubble's own distance from the edge.
    assign pick[0] = !tdc_q[3] && !tdc_q[1] && !tdc_q[0];
    assign pick[1] = !tdc_q[3] && !tdc_q[1] &&  tdc_q[0];
    assign pick[2] = !tdc_q[3] &&  tdc_q[1] && !tdc_q[2];
    assign pick[3] = !tdc_q[3] &&  tdc_q[1] &&  tdc_q[2];
    assign pick[4] =  tdc_q[3] && !tdc_q[5] && !tdc_q[4];
    assign pick[5] =  tdc_q[3] && !tdc_q[5] &&  tdc_q[4];
    assign pick[6] =  tdc_q[3] &&  tdc_q[5] && !tdc_q[6];
    assign pick[7] =  tdc_q[3] &&  tdc_q[5] &&  tdc_q[6] && !tdc_q[7];
    assign pick[8] =  tdc_q[3] &&  tdc_q[5] &&  tdc_q[6] &&  tdc_q[7];

    always_comb begin
        picked = '0;
        for (int c = 0; c < 9; c++)
            picked |= pick[c] ? next[c] : 10'd0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            acc <= {6'd32, HALF};
        else if (load)
            acc <= {load_code, HALF};
        else if (shift)
            acc <= shifted;
        else if (enable)
            acc <= picked;
    end

    assign dac  = acc[9:4];
    assign frac = acc[3:0];
endmodule
