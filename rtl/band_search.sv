// Band search by div_clk count, and the band step in DAC codes for tracking.
module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,              // low holds the search at its start
    output logic        count_start,
    output logic        count_long,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic        band_write,
    output logic [5:0]  band_value,
    output logic [5:0]  dac_value,
    output logic        done,             // one cycle
    output logic [11:0] band_count,       // the chosen band's long count at DAC 32, valid with done
    output logic [5:0]  step_codes        // one band step in DAC codes
);
    // A count of 256 over 256 reference cycles is the target frequency. The result and its two
    // neighbours are compared over 1024 cycles, since at 0.39 % a count two neighbours 1.6 % apart
    // can read the same error and the tie would keep the farther one.
    localparam logic [11:0] TARGET      = 12'd256;
    localparam logic [11:0] LONG_TARGET = 12'd1024;
    localparam logic [2:0]  SETTLE = 3'd4;

    // Jobs 0 to 5 are the binary search, 6 to 8 the result and its two
    // neighbours, 9 and 10 the chosen band at DAC 16 and 48; jobs 6 to 10
    // count over long windows.
    localparam logic [3:0]  LAST_SEARCH = 4'd5;
    localparam logic [3:0]  LOWER       = 4'd6;
    localparam logic [3:0]  MIDDLE      = 4'd7;
    localparam logic [3:0]  UPPER       = 4'd8;
    localparam logic [3:0]  DAC_LOW     = 4'd9;
    localparam logic [3:0]  DAC_HIGH    = 4'd10;

    typedef enum logic [2:0] {
        P_START,
        P_SETTLE,
        P_COUNT,
        P_DIVIDE,
        P_DONE,
        P_HOLD
    } phase_t;

    phase_t      phase;
    logic [3:0]  job;
    logic [2:0]  wait_count;
    logic [5:0]  search;                  // bands kept so far
    logic [5:0]  best_band;
    logic [11:0] best_count;
    logic        have_best;
    logic [11:0] lower_count;
    logic [12:0] band_span;               // long-count difference of two band steps
    logic [11:0] dac_low_count;
    logic [11:0] dac_span;                // from the counter's output, which holds while dividing
    logic [18:0] remainder;
    logic [2:0]  quotient_bit;
    logic [5:0]  quotient;

    logic [5:0]  lower_band;
    logic [5:0]  upper_band;
    logic [5:0]  trial_band;
    logic [11:0] error;
    logic [11:0] best_error;
    logic [18:0] divisor_shifted;
    logic        gclk;
    logic        enable;
    logic        dac_low;                 // job is DAC_LOW, registered beside it
    logic        dac_high;

    assign lower_band = (search == 6'd0)  ? 6'd0  : search - 6'd1;
    assign upper_band = (search == 6'd63) ? 6'd63 : search + 6'd1;
    assign error      = (count > LONG_TARGET) ? count - LONG_TARGET : LONG_TARGET - count;
    assign best_error = !have_best ? 12'hFFF
                      : (best_count > LONG_TARGET) ? best_count - LONG_TARGET : LONG_TARGET - best_count;
    assign dac_span   = (count > dac_low_count) ? count - dac_low_count : 12'd0;
    assign band_count = best_count;
    assign divisor_shifted = {7'd0, dac_span} << quotient_bit;

    always_comb begin
        case (job)
            LOWER:             trial_band = lower_band;
            MIDDLE:            trial_band = search;
            UPPER:             trial_band = upper_band;
            DAC_LOW, DAC_HIGH: trial_band = best_band;
            default:           trial_band = search | (6'd32 >> job);
        endcase
    end

    assign band_value = trial_band;
    assign count_long = (job >= LOWER);

    assign dac_value  = dac_high ? 6'd48 : dac_low ? 6'd16 : 6'd32;

    // SEQUENCE, GATED WHILE IDLE
    // The gate stays open until a stopped search is cleared: a stop at the edge where a count
    // ends leaves phase at P_START with job, search and have_best still set.
    assign enable = run | (phase != P_START) | count_start | band_write | done
                    | (job != '0) | (search != '0) | have_best;

    clock_gate search_gate (
        .clk    (clk),
        .enable (enable),
        .gclk   (gclk)
    );

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= P_START;
            job           <= '0;
            dac_low       <= 1'b0;
            dac_high      <= 1'b0;
            wait_count    <= '0;
            search        <= '0;
            best_band     <= '0;
            best_count    <= '0;
            have_best     <= 1'b0;
            lower_count   <= '0;
            band_span     <= '0;
            dac_low_count <= '0;
            remainder     <= '0;
            quotient_bit  <= '0;
            quotient      <= '0;
            band_write    <= 1'b0;
            count_start   <= 1'b0;
            done          <= 1'b0;
            step_codes    <= 6'd24;
        end else begin
            band_write  <= 1'b0;
            count_start <= 1'b0;
            done        <= 1'b0;

            if (!run) begin
                phase      <= P_START;
                job        <= '0;
                dac_low    <= 1'b0;
                dac_high   <= 1'b0;
                search     <= '0;
                have_best  <= 1'b0;
            end else begin
                case (phase)
                    P_START: begin
                        band_write <= 1'b1;
                        wait_count <= SETTLE;
                        phase      <= P_SETTLE;
                    end

                    P_SETTLE: begin
                        if (wait_count != 3'd0)
                            wait_count <= wait_count - 3'd1;
                        else begin
                            count_start <= 1'b1;
                            phase       <= P_COUNT;
                        end
                    end

                    P_COUNT: if (count_done) begin
                        // binary search: keep a band that does not run fast
                        if (job <= LAST_SEARCH && count <= TARGET)
                            search <= trial_band;

                        // nearest of the three, the lower one on a tie
                        if (job >= LOWER && job <= UPPER && error < best_error) begin
                            have_best  <= 1'b1;
                            best_band  <= trial_band;
                            best_count <= count;
                        end
                        if (job == LOWER)
                            lower_count <= count;
                        if (job == UPPER) begin
                            // two band steps, from the span of the neighbours
                            if (count <= lower_count || upper_band == lower_band)
                                band_span <= '0;
                            else if (upper_band - lower_band == 6'd2)
                                band_span <= {1'b0, count - lower_count};
                            else
                                band_span <= {count - lower_count, 1'b0};
                        end
                        if (job == DAC_LOW)
                            dac_low_count <= count;

                        if (job == DAC_HIGH) begin
                            remainder    <= {2'd0, band_span, 4'd0};
                            quotient_bit <= 3'd5;
                            quotient     <= '0;
                            phase        <= P_DIVIDE;
                        end else begin
                            job      <= job + 4'd1;
                            dac_low  <= (job + 4'd1 == DAC_LOW);
                            dac_high <= (job + 4'd1 == DAC_HIGH);
                            phase    <= P_START;
                        end
                    end

                    // Restoring division: 16 x band span / DAC span is one band
                    // step in codes, because both are long counts and the DAC
                    // span covers 32 codes.
                    P_DIVIDE: begin
                        if (dac_span == 12'd0 || band_span == 13'd0 || remainder >= {1'b0, dac_span, 6'd0}) begin
                            quotient <= 6'd63;
                            phase    <= P_DONE;
                        end else begin
                            if (remainder >= divisor_shifted) begin
                                remainder <= remainder - divisor_shifted;
                                quotient  <= quotient | (6'd1 << quotient_bit);
                            end
                            if (quotient_bit == 3'd0)
                                phase <= P_DONE;
                            else
                                quotient_bit <= quotient_bit - 3'd1;
                        end
                    end

                    P_DONE: begin
                        // Outside 8 to 40 codes the measurement is not trusted.
                        if (quotient < 6'd8)
                            step_codes <= 6'd8;
                        else if (quotient > 6'd40)
                            step_codes <= 6'd40;
                        else
                            step_codes <= quotient;
                        job        <= MIDDLE;   // hold the chosen band on the outputs
                        dac_low    <= 1'b0;
                        dac_high   <= 1'b0;
                        search     <= best_band;
                        done       <= 1'b1;
                        phase      <= P_HOLD;
                    end

                    P_HOLD: ;

                    default: phase <= P_START;
                endcase
            end
        end
    end
endmodule
