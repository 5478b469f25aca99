// Band steps in lock before the DAC rails, and the loss-of-lock rules: in track the saturation
// rule and the opposite-step rule; in lock entry, before the first lock, the saturation rule with
// the DAC at a rail and a time-out, so that an entry beyond the DAC's reach raises loss of lock.
module band_track (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,     // tracking, after the first lock
    input  logic              locking,    // lock entry, until the first lock
    input  logic [5:0]        dac,
    input  logic [5:0]        band,
    input  logic signed [3:0] code,
    input  logic              step_load,  // band search's estimate
    input  logic [5:0]        step_init,
    output logic              band_up,    // one cycle each
    output logic              band_down,
    output logic              shift,
    output logic signed [6:0] shift_codes,
    output logic              lost,
    output logic [5:0]        step_codes
);
    localparam logic [5:0] NEAR_LOW   = 6'd7;
    localparam logic [5:0] NEAR_HIGH  = 6'd56;
    localparam logic [5:0] STEP_MIN   = 6'd8;
    localparam logic [5:0] STEP_MAX   = 6'd40;
    localparam logic [4:0] SATURATED  = 5'd16;
    // The longest pull-in, 20 codes off at the least Ki (a code every 16 frames at a saturated
    // code) and the lock count of 32, takes about 350 frames.
    localparam logic [9:0] LOCK_TIMEOUT = 10'd1023;

    logic       settling;                 // inside the 64 frames after a step
    logic [5:0] frames;
    logic       went_up;
    logic [5:0] dac_before;
    logic [4:0] saturated;
    logic       near_high;
    logic       near_low;
    logic       at_rail;
    logic       saturated_code;
    logic [9:0] waited;                   // frames in lock entry
    logic signed [6:0] moved;             // codes the lock code moved, positive as expected

    assign near_high = (dac >= NEAR_HIGH);
    assign near_low  = (dac <= NEAR_LOW);
    assign at_rail   = (dac == 6'd0 || dac == 6'd63);
    assign saturated_code = (code == 4'sd4 || code == -4'sd4);
    assign moved     = went_up ? $signed({1'b0, dac_before}) - $signed({1'b0, dac})
                               : $signed({1'b0, dac}) - $signed({1'b0, dac_before});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settling    <= 1'b0;
            frames      <= '0;
            went_up     <= 1'b0;
            dac_before  <= '0;
            saturated   <= '0;
            waited      <= '0;
            band_up     <= 1'b0;
            band_down   <= 1'b0;
            shift       <= 1'b0;
            shift_codes <= '0;
            lost        <= 1'b0;
            step_codes  <= 6'd24;
        end else begin
            band_up   <= 1'b0;
            band_down <= 1'b0;
            shift     <= 1'b0;
            lost      <= 1'b0;

            if (step_load)
                step_codes <= step_init;

            if (locking) begin
                // LOCK ENTRY: saturated with the DAC at a rail, or no lock in time. While the
                // DAC pulls in, saturated codes are expected and do not count.
                settling <= 1'b0;
                if (saturated_code && at_rail) begin
                    if (saturated == SATURATED - 5'd1)
                        lost <= 1'b1;
                    else
                        saturated <= saturated + 5'd1;
                end else
                    saturated <= '0;
                if (waited == LOCK_TIMEOUT)
                    lost <= 1'b1;
                else
                    waited <= waited + 10'd1;
            end else if (!enable) begin
                settling  <= 1'b0;
                saturated <= '0;
                waited    <= '0;
            end else begin
                waited <= '0;
                // SATURATED CODE
                if (saturated_code) begin
                    if (saturated == SATURATED - 5'd1)
                        lost <= 1'b1;
                    else
                        saturated <= saturated + 5'd1;
                end else
                    saturated <= '0;

                // BAND STEPS
                // A faster band moves the lock code down by one step, so acc
                // is shifted the other way by the step last measured.
                if (settling) begin
                    if (went_up ? near_low : near_high)
                        lost <= 1'b1;
                    if (frames != 6'd63)
                        frames <= frames + 6'd1;
                    else begin
                        settling <= 1'b0;
                        if (moved < $signed({1'b0, STEP_MIN}))
                            step_codes <= STEP_MIN;
                        else if (moved > $signed({1'b0, STEP_MAX}))
                            step_codes <= STEP_MAX;
                        else
                            step_codes <= moved[5:0];
                    end
                end else if (near_high && band != 6'd63) begin
                    band_up     <= 1'b1;
                    shift       <= 1'b1;
                    shift_codes <= -$signed({1'b0, step_codes});
                    went_up     <= 1'b1;
                    dac_before  <= dac;
                    frames      <= '0;
                    settling    <= 1'b1;
                end else if (near_low && band != 6'd0) begin
                    band_down   <= 1'b1;
                    shift       <= 1'b1;
                    shift_codes <= $signed({1'b0, step_codes});
                    went_up     <= 1'b0;
                    dac_before  <= dac;
                    frames      <= '0;
                    settling    <= 1'b1;
                end
            end
        end
    end
endmodule
