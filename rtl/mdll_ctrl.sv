// Controller of the Gemline MDLL, clocked by the delayed reference clk_ref.
module mdll_ctrl #(
    parameter logic [5:0]  BAND_RESET = 6'd32,   // preset registers' reset values
    parameter logic [5:0]  DAC_RESET  = 6'd32,
    parameter logic [3:0]  KI_RESET   = 4'd3,   // 3/16, the loop's gain at every corner (doc/model.md, Loop and bandwidth)
    parameter logic [31:0] TRIM_RESET = 32'h88888888,
    parameter logic [4:0]  OFS_RESET  = 5'd16,
    parameter int          CAL_FRAMES_LOG2 = 17  // code-density frames in each pass
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        rate_sel,         // 0: 78.125 MHz reference, 1: 62.5 MHz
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
    typedef enum logic [2:0] {
        S_IDLE   = 3'd0,
        S_BAND   = 3'd1,
        S_STEP   = 3'd2,
        S_OFFSET = 3'd3,
        S_LOCK   = 3'd4,
        S_TRACK  = 3'd5
    } state_t;

    state_t             state;
    state_t             state_next;
    logic               loop_held;        // state copies for the DAC word's mux, apart from the
    logic               idle_held;        // state's other readers and their hold repair
    logic               cal_held;
    logic               entering;         // holds the engines at their start for one cycle
    logic               full_cal;         // the next band search goes on to calibration
    logic               inj_armed;
    logic [8:0]         word_held;        // the TDC word captured on clk_ref
    logic [8:0]         pick_next_word;
    logic [8:0]         pick_held;        // the filter's select, decoded from the same word
    logic signed [3:0]  code_held;
    logic [3:0]         dac_frac;
    logic [5:0]         filter_dac;
    logic               loop_on;
    logic               lock_flag;
    logic               lock_entry;
    logic               filter_load;
    logic [5:0]         engine_dac;

    logic [5:0]         band_preset;
    logic [5:0]         dac_preset;
    logic [3:0]         ki;
    logic [31:0]        trim_preset;
    logic [4:0]         ofs_preset;
    logic               preset_entry;
    logic               cold_start;
    logic               relock;
    logic               stop;
    logic               auto_relock;
    logic               recalibrate;

    logic               count_start;
    logic               count_done;
    logic [11:0]        count;
    logic               search_count_start;
    logic               search_count_long;
    logic               search_band_write;
    logic [5:0]         search_band;
    logic [5:0]         search_dac;
    logic               search_done;
    logic [11:0]        band_count;
    logic [5:0]         search_step;
    logic               cal_count_start;
    logic               trim_write;
    logic [31:0]        trim_value;
    logic               ofs_write;
    logic [4:0]         ofs_value;
    logic [5:0]         cal_dac;
    logic               dither;
    logic               cal_tie_engine;
    logic               step_done;
    logic               offset_done;
    logic               step_fail;
    logic               band_up;
    logic               band_down;
    logic               shift;
    logic signed [6:0]  shift_codes;
    logic               track_lost;
    logic [5:0]         step_codes;
    logic               ref_lost_sync;
    logic               ref_returned;
    logic               takeover;
    logic               setting_enable;
    logic               setting_clk;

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
        .cold_start   (cold_start),
        .relock       (relock),
        .stop         (stop),
        .auto_relock  (auto_relock),
        .recalibrate  (recalibrate),
        .band_result  (search_done && state == S_BAND),
        .cal_result   (offset_done && state == S_OFFSET),
        .locked       (locked),
        .cal_fail     (cal_fail),
        .ref_lost     (ref_lost_sync),
        .lock_lost    (track_lost),
        .ref_returned (ref_returned),
        .state        (state),
        .band         (band),
        .trim         (trim),
        .ofs          (ofs),
        .dac          (dac),
        .dac_frac     (dac_frac),
        .step_codes   (step_codes)
    );

    // SEQUENCER
    // Commands and losses take over from whatever the sequence was doing.
    assign takeover   = preset_entry | cold_start | relock | stop | ref_returned | track_lost;
    assign lock_entry = !takeover && ((state == S_BAND && search_done && !full_cal)
                                      || (state == S_OFFSET && offset_done));

    always_comb begin
        state_next = state;
        if (preset_entry)
            state_next = S_LOCK;
        else if (cold_start)
            state_next = S_BAND;
        else if (stop)
            state_next = S_IDLE;
        else if (relock || ref_returned || track_lost) begin
            if (relock || auto_relock)
                state_next = S_BAND;
            else
                state_next = S_IDLE;
        end
        else if (lock_entry)
            state_next = S_LOCK;
        else
            case (state)
                S_BAND:  if (search_done) state_next = S_STEP;
                S_STEP:  if (step_done) begin
                    if (step_fail)
                        state_next = S_IDLE;
                    else
                        state_next = S_OFFSET;
                end
                S_LOCK:  if (lock_flag) state_next = S_TRACK;
                default: ;
            endcase
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state     <= S_BAND;
            loop_held <= 1'b0;
            idle_held <= 1'b0;
            cal_held  <= 1'b0;
            entering  <= 1'b0;
            full_cal  <= 1'b1;
            inj_armed <= 1'b0;
            cal_fail  <= 1'b0;
            band      <= 6'd32;
        end else begin
            state     <= state_next;
            loop_held <= (state_next == S_LOCK || state_next == S_TRACK);
            idle_held <= (state_next == S_IDLE || state_next > S_TRACK);
            cal_held  <= (state_next == S_STEP || state_next == S_OFFSET);
            entering  <= takeover;

            if (state == S_BAND && search_band_write)
                band <= search_band;
            if (state == S_TRACK && band_up)
                band <= band + 6'd1;
            if (state == S_TRACK && band_down)
                band <= band - 6'd1;

            if (preset_entry) begin
                inj_armed <= 1'b1;
                full_cal  <= 1'b0;
                band      <= band_preset;
            end else if (cold_start) begin
                inj_armed <= 1'b0;
                full_cal  <= 1'b1;
                cal_fail  <= 1'b0;
            end else if (stop) begin
                inj_armed <= 1'b0;
            end else if (relock || ref_returned || track_lost) begin
                inj_armed <= 1'b0;
                full_cal  <= full_cal | recalibrate;
            end else if (lock_entry) begin
                inj_armed <= 1'b1;
                full_cal  <= 1'b0;
            end else begin
                // injection stays off after a failed step, and a preset entry can still lock
                if (state == S_STEP && step_done) begin
                    if (step_fail)
                        cal_fail <= 1'b1;
                    else
                        entering <= 1'b1;
                end
            end
        end
    end

    // TRIMS AND OFFSET, GATED BETWEEN WRITES
    assign setting_enable = preset_entry | (state == S_STEP && trim_write) | (state == S_OFFSET && ofs_write);

    clock_gate setting_gate (
        .clk    (clk_ref),
        .enable (setting_enable),
        .gclk   (setting_clk)
    );

    always_ff @(posedge setting_clk or negedge rst_n) begin
        if (!rst_n) begin
            trim <= {8{4'd8}};
            ofs  <= 5'd16;
        end else if (preset_entry) begin
            trim <= trim_preset;
            ofs  <= ofs_preset;
        end else begin
            if (state == S_STEP && trim_write)
                trim <= trim_value;
            if (state == S_OFFSET && ofs_write)
                ofs <= ofs_value;
        end
    end

    assign loop_on     = (state == S_LOCK || state == S_TRACK);
    assign filter_load = preset_entry | lock_entry;

    // FREQUENCY COUNTER
    assign count_start = search_count_start | cal_count_start;

    freq_counter counter (
        .clk_ref     (clk_ref),
        .div_clk     (div_clk),
        .rst_n       (rst_n),
        .start       (count_start),
        .long_window (search_count_long && state == S_BAND),
        .done        (count_done),
        .count       (count)
    );

    // BAND SEARCH
    band_search search (
        .clk         (clk_ref),
        .rst_n       (rst_n),
        .run         (state == S_BAND && !entering),
        .count_start (search_count_start),
        .count_long  (search_count_long),
        .count_done  (count_done),
        .count       (count),
        .band_write  (search_band_write),
        .band_value  (search_band),
        .dac_value   (search_dac),
        .done        (search_done),
        .band_count  (band_count),
        .step_codes  (search_step)
    );

    // TDC CALIBRATION
    tdc_cal #(
        .FRAMES_LOG2 (CAL_FRAMES_LOG2)
    ) calibration (
        .clk         (clk_ref),
        .rst_n       (rst_n),
        .rate_sel    (rate_sel),
        .run_step    (state == S_STEP && !entering),
        .run_offset  (state == S_OFFSET && !entering),
        .band_count  (band_count),
        .code        (code_held),
        .tdc_cal     (word_held[8]),
        .count_start (cal_count_start),
        .count_done  (count_done),
        .count       (count),
        .trim        (trim),
        .trim_write  (trim_write),
        .trim_value  (trim_value),
        .ofs_write   (ofs_write),
        .ofs_value   (ofs_value),
        .dac_value   (cal_dac),
        .dither      (dither),
        .cal_tie     (cal_tie_engine),
        .step_done   (step_done),
        .offset_done (offset_done),
        .fail        (step_fail)
    );

    // CAPTURE
    // tdc_q and tdc_cal arrive shortly before clk_ref, so they reach nothing
    // but these two registers. The filter's select is decoded ahead of its
    // own register, one gate a bit, and has no reset: it drives only the DAC
    // word's select, which passes the same value from every sum until the
    // loop runs, so its state before the first clk_ref edge never shows.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            word_held <= '0;
        else
            word_held <= {tdc_cal, tdc_q};
    end

    tdc_pick pick_next (
        .tdc_q (tdc_q),
        .pick  (pick_next_word)
    );

    always_ff @(posedge clk_ref)
        pick_held <= pick_next_word;

    tdc_code decode_held (
        .tdc_q (word_held[7:0]),
        .code  (code_held)
    );

    // FILTER, LOCK AND TRACK
    loop_filter filter (
        .clk         (clk_ref),
        .rst_n       (rst_n),
        .enable      (loop_on),
        .load        (filter_load),
        .load_code   (preset_entry ? dac_preset : 6'd32),
        .shift       (shift && state == S_TRACK),
        .shift_codes (shift_codes),
        .ki          (ki),
        .pick        (pick_held),
        .dac         (filter_dac),
        .frac        (dac_frac)
    );

    // A load restarts the count of good frames.
    lock_detect lock (
        .clk    (clk_ref),
        .rst_n  (rst_n),
        .enable (loop_on && !filter_load),
        .code   (code_held),
        .locked (lock_flag)
    );

    band_track track (
        .clk         (clk_ref),
        .rst_n       (rst_n),
        .enable      (state == S_TRACK && !takeover),
        .locking     (state == S_LOCK && !takeover),
        .dac         (filter_dac),
        .band        (band),
        .code        (code_held),
        .step_load   (search_done && state == S_BAND),
        .step_init   (search_step),
        .band_up     (band_up),
        .band_down   (band_down),
        .shift       (shift),
        .shift_codes (shift_codes),
        .lost        (track_lost),
        .step_codes  (step_codes)
    );

    // LOSS OF REFERENCE
    ref_monitor monitor (
        .clk_ref   (clk_ref),
        .div_clk   (div_clk),
        .rst_n     (rst_n),
        .ref_lost  (ref_lost),
        .lost_sync (ref_lost_sync),
        .returned  (ref_returned)
    );

    // OUTPUTS
    // The DAC word's mux is steered by the state's copies, which reset to
    // zero for band search, so that a set flop and the hold buffers that
    // the state's gated readers need stay off the word's path.
    assign engine_dac = idle_held ? 6'd32 : cal_held ? cal_dac : search_dac;
    assign dac        = loop_held ? filter_dac : {engine_dac[5:1], engine_dac[0] ^ dither};
    assign cal_tie = (state == S_OFFSET) && cal_tie_engine;
    assign inj_en  = inj_armed & ~ref_lost;
    assign locked  = lock_flag & ~ref_lost;
endmodule
