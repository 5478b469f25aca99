// Runs tdc_cal's step calibration on a table of code-density hits for every cell and trim code.
module tdc_cal_bench;
    localparam int FRAMES_LOG2 = 17;
    localparam int CYCLE_LIMIT = 4 * (1 << FRAMES_LOG2) + 4096;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              rate_sel = 1'b0;
    logic              run_step = 1'b0;
    logic [11:0]       band_count = 12'd1040;
    logic signed [3:0] code;
    logic              tdc_cal;
    logic              count_start;
    logic              count_done = 1'b0;
    logic [11:0]       count = '0;
    logic [31:0]       trim = 32'h88888888;
    logic              trim_write;
    logic [31:0]       trim_value;
    logic              ofs_write;
    logic [4:0]        ofs_value;
    logic [5:0]        dac_value;
    logic              dither;
    logic              cal_tie;
    logic              step_done;
    logic              offset_done;
    logic              fail;

    logic [11:0]       hits [128];        // cell K at trim code C in entry 16 K + C
    int                window_count;
    int                first_frame;
    string             table_path;
    int                cycles = 0;

    tdc_cal #(
        .FRAMES_LOG2 (FRAMES_LOG2)
    ) dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .rate_sel    (rate_sel),
        .run_step    (run_step),
        .run_offset  (1'b0),
        .band_count  (band_count),
        .code        (code),
        .tdc_cal     (tdc_cal),
        .count_start (count_start),
        .count_done  (count_done),
        .count       (count),
        .trim        (trim),
        .trim_write  (trim_write),
        .trim_value  (trim_value),
        .ofs_write   (ofs_write),
        .ofs_value   (ofs_value),
        .dac_value   (dac_value),
        .dither      (dither),
        .cal_tie     (cal_tie),
        .step_done   (step_done),
        .offset_done (offset_done),
        .fail        (fail)
    );

    always #5 clk = ~clk;

    // TRIMS, AS THE SEQUENCER TAKES THEM
    always_ff @(posedge clk)
        if (trim_write)
            trim <= trim_value;

    // FREQUENCY COUNTER
    always_ff @(posedge clk) begin
        count_done <= count_start;
        if (count_start)
            count <= 12'(window_count);
    end

    // FRAMES
    // The frame counter picks the code: cell 0's hits first, then each cell's in turn, then
    // frames below q0's threshold and above q_cal's in equal shares.
    always_comb begin
        first_frame = 0;
        code        = -4'sd4;
        tdc_cal     = 1'b0;
        for (int index = 0; index < 8; index++) begin
            if (dut.frames >= first_frame && dut.frames < first_frame + hits[16 * index + trim[4 * index +: 4]])
                code = 4'(index - 3);
            first_frame += hits[16 * index + trim[4 * index +: 4]];
        end
        if (dut.frames >= first_frame + ((1 << FRAMES_LOG2) - first_frame) / 2) begin
            code    = 4'sd4;
            tdc_cal = 1'b1;
        end
    end

    // RUN
    initial begin
        if (!$value$plusargs("hits=%s", table_path) || !$value$plusargs("count=%d", window_count)
                || !$value$plusargs("rate=%d", rate_sel)) begin
            $display("ERROR: give +hits=FILE +count=N +rate=0|1");
            $finish;
        end
        $readmemh(table_path, hits);
        #12 rst_n = 1'b1;
        @(negedge clk) run_step = 1'b1;
        while (!step_done && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        if (!step_done)
            $display("ERROR: no step_done after %0d cycles", cycles);
        else begin
            @(posedge clk);
            $display("RESULT trim=%08h fail=%0d cycles=%0d", trim, fail, cycles);
        end
        $finish;
    end
endmodule
