// Seeded random stimulus on two builds of mdll_ctrl side by side, comparing every output.
`timescale 1ps/1ps
module equivalence #(
    parameter int SEED   = 1,
    parameter int FRAMES = 100000,
    parameter int CAL_FRAMES_LOG2 = 8
);
    localparam int REF_PERIOD = 12800;

    logic        clk_ref   = 1'b0;
    logic        div_clk   = 1'b0;
    logic        rst_n     = 1'b1;
    logic        rate_sel  = 1'b0;
    logic [7:0]  tdc_q     = 8'h0F;
    logic        tdc_cal   = 1'b0;
    logic [3:0]  reg_addr  = 4'h0;
    logic [7:0]  reg_wdata = 8'h00;
    logic        reg_we    = 1'b0;
    logic [3:0]  read_addr = 4'h0;
    logic [3:0]  address;
    int          seed      = SEED;
    int          div_period = 12800;
    int          mode      = 0;
    int          mode_left = 0;
    int          frames    = 0;
    int          checks    = 0;
    int          mismatches = 0;
    int          locked_frames = 0;
    int          track_frames = 0;
    int          band_steps = 0;
    int          searches  = 0;
    int          calibrations = 0;
    int          quiet     = 0;
    bit          ref_running = 1'b1;
    bit          clocked   = 1'b0;          // a clk_ref edge since reset, after which the codes agree

    // BOTH BUILDS
    logic [7:0]  rdata_new, rdata_old;
    logic [5:0]  band_new, band_old, dac_new, dac_old;
    logic [31:0] trim_new, trim_old;
    logic [4:0]  ofs_new, ofs_old;
    logic [5:0]  flags_new, flags_old;       // inj_en, cal_tie, locked, cal_fail, ref_lost, unused

    mdll_ctrl #(.CAL_FRAMES_LOG2 (CAL_FRAMES_LOG2)) new_build (
        .clk_ref (clk_ref), .rst_n (rst_n), .rate_sel (rate_sel), .tdc_q (tdc_q), .tdc_cal (tdc_cal),
        .div_clk (div_clk), .reg_addr (address), .reg_wdata (reg_wdata), .reg_we (reg_we),
        .reg_rdata (rdata_new), .band (band_new), .dac (dac_new), .trim (trim_new), .ofs (ofs_new),
        .inj_en (flags_new[5]), .cal_tie (flags_new[4]), .locked (flags_new[3]), .cal_fail (flags_new[2]),
        .ref_lost (flags_new[1])
    );

    old_mdll_ctrl #(.CAL_FRAMES_LOG2 (CAL_FRAMES_LOG2)) old_build (
        .clk_ref (clk_ref), .rst_n (rst_n), .rate_sel (rate_sel), .tdc_q (tdc_q), .tdc_cal (tdc_cal),
        .div_clk (div_clk), .reg_addr (address), .reg_wdata (reg_wdata), .reg_we (reg_we),
        .reg_rdata (rdata_old), .band (band_old), .dac (dac_old), .trim (trim_old), .ofs (ofs_old),
        .inj_en (flags_old[5]), .cal_tie (flags_old[4]), .locked (flags_old[3]), .cal_fail (flags_old[2]),
        .ref_lost (flags_old[1])
    );

    assign flags_new[0] = 1'b0;
    assign flags_old[0] = 1'b0;
    assign address = reg_we ? reg_addr : read_addr;

    // COMPARISON
    task automatic compare(input string where);
        checks++;
        if ({band_new, dac_new, trim_new, ofs_new, flags_new, rdata_new}
                !== {band_old, dac_old, trim_old, ofs_old, flags_old, rdata_old}
                || new_build.filter_dac !== old_build.filter_dac
                || (clocked && new_build.code_held !== old_build.code_held)) begin
            mismatches++;
            if (mismatches <= 20)
                $display("mismatch at %0t (%s, frame %0d, addr %0d): new band %0d dac %0d trim %h ofs %0d flags %b rdata %0d filter %0d, old band %0d dac %0d trim %h ofs %0d flags %b rdata %0d filter %0d",
                         $time, where, frames, address, band_new, dac_new, trim_new, ofs_new, flags_new,
                         rdata_new, new_build.filter_dac, band_old, dac_old, trim_old, ofs_old, flags_old,
                         rdata_old, old_build.filter_dac);
        end
    endtask

    // Every register is read back in the middle of each frame.
    always @(negedge clk_ref) begin
        if (!reg_we) begin
            for (int a = 0; a < 16; a++) begin
                read_addr = a[3:0];
                #1 compare("read");
            end
        end
        compare("mid-frame");
    end

    always @(posedge clk_ref) #200 compare("after clk_ref");

    always @(posedge clk_ref or negedge rst_n)
        clocked <= rst_n;
    always @(posedge div_clk) #150 compare("after div_clk");

    // CLOCKS
    always begin
        if (ref_running) begin
            #(REF_PERIOD / 2) clk_ref = 1'b1;
            #(REF_PERIOD / 2) clk_ref = 1'b0;
        end else
            #(REF_PERIOD);
    end

    always begin
        #(div_period / 2) div_clk = ~div_clk;
    end

    // STIMULUS
    function automatic int pick(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    function automatic logic [7:0] thermometer(input int ones);
        return 8'((9'd1 << ones) - 9'd1);
    endfunction

    // One command or write a frame at most, applied just after clk_ref's
    // edge and taken at the next one.
    task automatic host();
        int roll;
        roll = pick(1000);
        reg_we = 1'b0;
        if (quiet > 0) begin
            quiet--;
            return;
        end
        if (roll < 1) begin
            quiet = pick(60000);              // long enough for a search and a calibration
        end else if (roll < 3) begin
            reg_addr  = 4'h0;
            reg_wdata = 8'h01;                // preset entry
            reg_we    = 1'b1;
        end else if (roll < 4) begin
            reg_addr  = 4'h0;
            reg_wdata = 8'h02;                // cold start
            reg_we    = 1'b1;
        end else if (roll < 5) begin
            reg_addr  = 4'h0;
            reg_wdata = 8'h04;                // relock
            reg_we    = 1'b1;
        end else if (roll < 6) begin
            reg_addr  = 4'h0;
            reg_wdata = 8'h08;                // stop
            reg_we    = 1'b1;
        end else if (roll < 7) begin
            reg_addr  = 4'h0;
            reg_wdata = 8'h10;                // clear
            reg_we    = 1'b1;
        end else if (roll < 8) begin
            reg_addr  = 4'h0;
            reg_wdata = 8'(pick(256));        // any mix of commands
            reg_we    = 1'b1;
        end else if (roll < 20) begin
            reg_addr  = 4'(1 + pick(9));      // presets, Ki and CONFIG
            reg_wdata = 8'(pick(256));
            reg_we    = 1'b1;
        end else if (roll < 21) begin
            reg_addr  = 4'(pick(16));
            reg_wdata = 8'(pick(256));
            reg_we    = 1'b1;
        end
    endtask

    // Modes: 0 any code, 1 within one LSB, 2 and 3 a steady sign, 4 any
    // word with bubbles, 5 code 0, 6 a code-density spread whose bins a step
    // calibration can pass.
    task automatic tdc();
        int ones;
        if (mode_left == 0) begin
            mode      = pick(6);
            if (new_build.state == 3'd2 && pick(10) != 0)
                mode = 6;                     // most step calibrations see a spread they can pass
            mode_left = (mode == 6) ? 1 + pick(40000) : 1 + pick(400);
            if (pick(4) == 0 && mode != 6)
                div_period = 6000 + pick(26000);
            else
                div_period = 12800;
        end
        mode_left--;
        case (mode)
            0: ones = pick(9);
            1: ones = 3 + pick(3);
            2: ones = 5 + pick(4);
            3: ones = pick(4);
            5: ones = 4;
            6: ones = (pick(100) < 8) ? 1 + pick(8) : 0;
            default: ones = 0;
        endcase
        tdc_q   = (mode == 4) ? 8'(pick(256)) : thermometer(ones);
        tdc_cal = (mode == 4) ? 1'(pick(2)) : (ones == 8 && mode != 6 && pick(2) == 1);
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #(2 * REF_PERIOD) rst_n = 1'b1;
        while (frames < FRAMES) begin
            @(posedge clk_ref);
            #300;
            frames++;
            locked_frames += flags_new[3];
            track_frames  += (new_build.state == 3'd5);
            band_steps    += new_build.band_up | new_build.band_down;
            searches      += new_build.search_done;
            calibrations  += new_build.offset_done;
            host();
            tdc();
            if (pick(20000) == 0) begin
                #(REF_PERIOD / 4) rst_n = 1'b0;
                #(REF_PERIOD) rst_n = 1'b1;
            end
            if (pick(5000) == 0)
                rate_sel = ~rate_sel;
            if (pick(20000) == 0) begin
                // REF stops for a while and returns
                ref_running = 1'b0;
                #(REF_PERIOD * (2 + pick(20)));
                ref_running = 1'b1;
            end
        end
        $display("equivalence seed %0d: frames = %0d, checks = %0d, mismatches = %0d, locked frames = %0d, track frames = %0d, band steps = %0d, searches = %0d, calibrations = %0d",
                 SEED, frames, checks, mismatches, locked_frames, track_frames, band_steps, searches,
                 calibrations);
        $finish;
    end
endmodule
