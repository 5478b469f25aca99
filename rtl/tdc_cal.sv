// TDC step calibration by code density, then offset calibration through cal_tie.
module tdc_cal #(
    parameter int FRAMES_LOG2 = 17        // code-density frames in each pass
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              rate_sel,   // 0: 78.125 MHz reference, 1: 62.5 MHz
    input  logic              run_step,
    input  logic              run_offset,
    input  logic [11:0]       band_count,
    input  logic signed [3:0] code,
    input  logic              tdc_cal,
    output logic              count_start,
    input  logic              count_done,
    input  logic [11:0]       count,
    input  logic [31:0]       trim,
    output logic              trim_write,
    output logic [31:0]       trim_value,
    output logic              ofs_write,
    output logic [4:0]        ofs_value,
    output logic [5:0]        dac_value,
    output logic              dither,
    output logic              cal_tie,
    output logic              step_done,  // one cycle each
    output logic              offset_done,
    output logic              fail        // with step_done
);
    localparam logic [11:0] BAND_TARGET = 12'd1024;  // band_count is over 1024 reference cycles
    localparam logic [2:0]  SETTLE     = 3'd4;
    localparam int          SCALE      = 17 - FRAMES_LOG2;
    localparam logic [16:0] LAST_FRAME = 17'((1 << FRAMES_LOG2) - 1);
    localparam logic [16:0] LAST_READ  = 17'd255;

    typedef enum logic [3:0] {
        C_IDLE,
        C_DETUNE,
        C_RECOUNT,
        C_PASS,
        C_SETTLE,
        C_MEASURE,
        C_DECIDE,
        C_APPLY,
        C_STEP_DONE,
        C_OFFSET_TRIAL,
        C_OFFSET_SETTLE,
        C_OFFSET_READ,
        C_OFFSET_DECIDE,
        C_OFFSET_DONE,
        C_HOLD
    } phase_t;

    phase_t      phase;
    logic [2:0]  wait_count;
    logic [1:0]  pass;
    logic [2:0]  current_cell;
    logic [7:0]  too_wide;
    logic [11:0] cal_count;               // div_clk count at the detuned DAC
    logic        detune_up;
    logic        search;                  // 0: upper edge of the zero bin, 1: lower edge
    logic [2:0]  ofs_bit;
    logic [4:0]  ofs_kept;
    logic [4:0]  ofs_low;
    logic        clear;
    logic        detuned;                 // in a phase of the step calibration, DAC moved off 32

    logic        sequence_clk;
    logic        sequence_enable;
    logic        gclk;
    logic [16:0] frames;
    logic [11:0] hits [8];                // one counter a cell, and hits[0] for the offset searches
    logic [14:0] lfsr;

    logic [3:0]  ones;
    logic        in_range;
    logic [2:0]  hit_cell;
    logic        reads_beyond;
    logic [3:0]  bit_mask;
    logic [16:0] hits_scaled;
    logic [23:0] hits_weighted;
    logic [23:0] limit_target;
    logic [23:0] limit_low;
    logic [23:0] limit_high;
    logic [4:0]  ofs_trial;
    logic [5:0]  ofs_sum;

    // BINS
    // Cell K spans the threshold of qK to the next one, q_cal above q7, so
    // its hits read K + 1 ones, with q_cal low for the top cell.
    assign ones         = 4'(code + 4'sd4);
    assign in_range     = (ones != 4'd0) && !(ones == 4'd8 && tdc_cal);
    assign hit_cell     = 3'(ones - 4'd1);
    assign reads_beyond = search ? (code <= -4'sd1) : (code >= 4'sd1);

    // THRESHOLDS IN HITS
    // Over 2^17 frames a bin of w ps collects 2^12 x w x count / T_ref hits,
    // so at 12.8 ns hits x 25 compares with count x 8w, and at 16 ns hits x
    // 125 with count x 32w.
    assign hits_scaled   = 17'(hits[current_cell]) << SCALE;
    assign hits_weighted = rate_sel ? 24'(hits_scaled) * 24'd125 : 24'(hits_scaled) * 24'd25;
    assign limit_target  = rate_sel ? 24'(cal_count) * 24'd480 : 24'(cal_count) * 24'd120;
    assign limit_low     = rate_sel ? 24'(cal_count) * 24'd320 : 24'(cal_count) * 24'd80;
    assign limit_high    = rate_sel ? 24'(cal_count) * 24'd800 : 24'(cal_count) * 24'd200;

    assign bit_mask  = 4'b1000 >> pass;
    assign ofs_trial = ofs_kept | (5'b10000 >> ofs_bit);
    assign ofs_sum   = {1'b0, ofs_low} + {1'b0, ofs_kept} + 6'd1;

    // WRITES, TAKEN BY THE SEQUENCER AT THE END OF THE PHASE
    // One write clears the rejected bits and sets the next trial bit, since
    // a second write on the next edge would start from the stale trims.
    assign trim_write = (phase == C_PASS || phase == C_APPLY);
    always_comb begin
        for (int index = 0; index < 8; index++)
            if (phase == C_PASS)
                // every cell starts from 1000, whatever trims it held
                trim_value[4 * index +: 4] = 4'b1000;
            else
                trim_value[4 * index +: 4] = (trim[4 * index +: 4] & ~(too_wide[index] ? bit_mask : 4'd0))
                                             | (bit_mask >> 1);
    end

    assign ofs_write = (phase == C_OFFSET_TRIAL || phase == C_OFFSET_DONE);
    assign ofs_value = (phase == C_OFFSET_DONE) ? ofs_sum[5:1] : ofs_trial;

    // DAC AND TIE
    // detuned is set and cleared with the phases from C_DETUNE to C_APPLY, so
    // that the DAC code and its dither come from flops through one gate.
    assign dac_value = !detuned ? 6'd32 : detune_up ? 6'd48 : 6'd16;
    assign dither    = detuned && lfsr[0];
    assign cal_tie = (phase == C_OFFSET_TRIAL || phase == C_OFFSET_SETTLE || phase == C_OFFSET_READ
                      || phase == C_OFFSET_DECIDE);

    // SEQUENCE, GATED WHILE IDLE
    assign sequence_enable = run_step | run_offset | (phase != C_IDLE) | count_start | step_done | offset_done
                             | clear;

    clock_gate sequence_gate (
        .clk    (clk),
        .enable (sequence_enable),
        .gclk   (sequence_clk)
    );

    always_ff @(posedge sequence_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= C_IDLE;
            wait_count   <= '0;
            pass         <= '0;
            current_cell <= '0;
            too_wide     <= '0;
            cal_count    <= '0;
            detune_up    <= 1'b0;
            search       <= 1'b0;
            ofs_bit      <= '0;
            ofs_kept     <= '0;
            ofs_low      <= '0;
            clear        <= 1'b0;
            detuned      <= 1'b0;
            count_start  <= 1'b0;
            step_done    <= 1'b0;
            offset_done  <= 1'b0;
            fail         <= 1'b0;
        end else begin
            count_start <= 1'b0;
            step_done   <= 1'b0;
            offset_done <= 1'b0;
            clear       <= 1'b0;

            if (!run_step && !run_offset) begin
                phase   <= C_IDLE;
                detuned <= 1'b0;
            end else begin
                case (phase)
                    C_IDLE: begin
                        wait_count <= SETTLE;
                        if (run_step) begin
                            // detune away from the target, so the frame error is never small
                            detune_up <= (band_count > BAND_TARGET);
                            fail      <= 1'b0;
                            phase     <= C_DETUNE;
                            detuned   <= 1'b1;
                        end else begin
                            search   <= 1'b0;
                            ofs_bit  <= '0;
                            ofs_kept <= '0;
                            phase    <= C_OFFSET_TRIAL;
                        end
                    end

                    // STEP CALIBRATION
                    C_DETUNE: begin
                        if (wait_count != 3'd0)
                            wait_count <= wait_count - 3'd1;
                        else begin
                            count_start <= 1'b1;
                            phase       <= C_RECOUNT;
                        end
                    end

                    C_RECOUNT: if (count_done) begin
                        cal_count <= count;
                        pass      <= '0;
                        phase     <= C_PASS;
                    end

                    C_PASS: begin
                        wait_count <= SETTLE;
                        phase      <= C_SETTLE;
                    end

                    C_SETTLE: begin
                        if (wait_count != 3'd0)
                            wait_count <= wait_count - 3'd1;
                        else begin
                            clear <= 1'b1;
                            phase <= C_MEASURE;
                        end
                    end

                    C_MEASURE: if (!clear && frames == LAST_FRAME) begin
                        current_cell <= '0;
                        phase        <= C_DECIDE;
                    end

                    // Too wide a step clears the bit under trial. The last pass
                    // reads the final code or the one above it, which is close
                    // enough to judge the 10 to 25 ps range.
                    C_DECIDE: begin
                        too_wide[current_cell] <= (hits_weighted > limit_target);
                        if (pass == 2'd3 && (hits_weighted < limit_low || hits_weighted > limit_high))
                            fail <= 1'b1;
                        current_cell <= current_cell + 3'd1;
                        if (current_cell == 3'd7)
                            phase <= C_APPLY;
                    end

                    C_APPLY: begin
                        wait_count <= SETTLE;
                        pass       <= pass + 2'd1;
                        if (pass == 2'd3) begin
                            phase   <= C_STEP_DONE;
                            detuned <= 1'b0;
                        end else
                            phase <= C_SETTLE;
                    end

                    C_STEP_DONE: begin
                        step_done <= 1'b1;
                        phase     <= C_HOLD;
                    end

                    // OFFSET CALIBRATION
                    // Both searches find where the tied reading leaves 0, the
                    // code falling as ofs rises, and ofs ends at their midpoint.
                    C_OFFSET_TRIAL: begin
                        wait_count <= SETTLE;
                        phase      <= C_OFFSET_SETTLE;
                    end

                    C_OFFSET_SETTLE: begin
                        if (wait_count != 3'd0)
                            wait_count <= wait_count - 3'd1;
                        else begin
                            clear <= 1'b1;
                            phase <= C_OFFSET_READ;
                        end
                    end

                    C_OFFSET_READ: if (!clear && frames == LAST_READ)
                        phase <= C_OFFSET_DECIDE;

                    // hits[0] holds the frames that read beyond the zero bin
                    C_OFFSET_DECIDE: begin
                        if (search == 1'b0 ? hits[0] > 12'd128 : hits[0] <= 12'd128)
                            ofs_kept <= ofs_trial;
                        if (ofs_bit != 3'd4) begin
                            ofs_bit <= ofs_bit + 3'd1;
                            phase   <= C_OFFSET_TRIAL;
                        end else if (search == 1'b0) begin
                            ofs_low  <= (hits[0] > 12'd128) ? ofs_trial : ofs_kept;
                            ofs_kept <= '0;
                            ofs_bit  <= '0;
                            search   <= 1'b1;
                            phase    <= C_OFFSET_TRIAL;
                        end else
                            phase <= C_OFFSET_DONE;
                    end

                    C_OFFSET_DONE: begin
                        offset_done <= 1'b1;
                        phase       <= C_HOLD;
                    end

                    C_HOLD: ;

                    default: begin
                        phase   <= C_IDLE;
                        detuned <= 1'b0;
                    end
                endcase
            end
        end
    end

    // COUNTERS AND DITHER, GATED WHILE IDLE
    clock_gate counter_gate (
        .clk    (clk),
        .enable (run_step | run_offset),
        .gclk   (gclk)
    );

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            frames <= '0;
            for (int index = 0; index < 8; index++)
                hits[index] <= '0;
            lfsr <= 15'h0001;
        end else begin
            lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
            if (clear) begin
                frames <= '0;
                for (int index = 0; index < 8; index++)
                    hits[index] <= '0;
            end else begin
                frames <= frames + 17'd1;
                if (phase == C_MEASURE && in_range && hits[hit_cell] != 12'hFFF)
                    hits[hit_cell] <= hits[hit_cell] + 12'd1;
                else if (phase == C_OFFSET_READ && reads_beyond)
                    hits[0] <= hits[0] + 12'd1;
            end
        end
    end
endmodule
