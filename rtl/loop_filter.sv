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
    input  logic [8:0]        pick,       // this frame's code, one-hot, from the capture register
    output logic [5:0]        dac,
    output logic [3:0]        frac
);
    // Loads and reset start half an LSB above the code, so the first small
    // error of either sign does not move the DAC.
    localparam logic [3:0] HALF  = 4'd8;
    localparam logic [9:0] START = {6'd32, HALF};

    // The sums are held less START, bit by bit, so that reset clears every
    // flop: a kit flop with a set input takes twice as long to its output.
    logic [9:0] sums [9];                  // acc for a code of c - 4, formed over the last frame
    logic [9:0] picked;
    logic [9:0] acc;                       // unsigned, 6 integer and 4 fractional bits
    logic [9:0] next [9];
    logic [9:0] shifted;

    function automatic logic [9:0] saturate(input logic signed [11:0] sum);
        if (sum < 0)
            return 10'd0;
        else if (sum > 12'sd1023)
            return 10'd1023;
        else
            return sum[9:0];
    endfunction

    // ACCUMULATOR OF THIS FRAME
    // The captured code selects one of the registered sums, so the DAC word
    // is out within a select of clk_ref.
    always_comb begin
        picked = '0;
        for (int c = 0; c < 9; c++)
            picked |= pick[c] ? sums[c] : 10'd0;
    end

    assign acc = picked ^ START;

    // SUMS FOR THE NEXT FRAME
    always_comb begin
        for (int c = 0; c < 9; c++)
            next[c] = saturate($signed({2'b00, acc}) + (c - 4) * $signed({8'd0, ki}));
        shifted = saturate($signed({2'b00, acc}) + $signed({shift_codes[6], shift_codes, 4'd0}));
    end

    // A load, a shift or a held accumulator does not depend on the next
    // code, so all nine sums take the same value.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int c = 0; c < 9; c++)
                sums[c] <= '0;
        end else begin
            for (int c = 0; c < 9; c++) begin
                if (load)
                    sums[c] <= {load_code, HALF} ^ START;
                else if (shift)
                    sums[c] <= shifted ^ START;
                else if (enable)
                    sums[c] <= next[c] ^ START;
                else
                    sums[c] <= picked;
            end
        end
    end

    assign dac  = acc[9:4];
    assign frac = acc[3:0];
endmodule
