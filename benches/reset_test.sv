// Reset test of mdll_ctrl: counts the outputs that show an unknown bit.
`timescale 1ns/1ps
module reset_test;
    localparam real HALF_PERIOD = 6.4;

    logic        clk_ref   = 1'b0;
    logic        rst_n;
    logic        rate_sel  = 1'b0;
    logic [7:0]  tdc_q     = 8'h0F;
    logic        tdc_cal   = 1'b0;
    logic        div_clk   = 1'b0;
    logic [3:0]  reg_addr  = 4'h0;
    logic [7:0]  reg_wdata = 8'h00;
    logic        reg_we    = 1'b0;
    logic [7:0]  reg_rdata;
    logic [5:0]  band;
    logic [5:0]  dac;
    logic [31:0] trim;
    logic [4:0]  ofs;
    logic        inj_en;
    logic        cal_tie;
    logic        locked;
    logic        cal_fail;
    logic        ref_lost;

    logic [9:0]  unknown = '0;             // one flag an output, set once seen unknown
    int          count;

    mdll_ctrl dut (.*);

    // CHECKS
    task automatic check_outputs();
        for (int a = 0; a < 16; a++) begin
            reg_addr = a[3:0];
            #0.1;
            if ($isunknown(reg_rdata)) unknown[0] = 1'b1;
        end
        reg_addr = 4'h0;
        if ($isunknown(band))     unknown[1]  = 1'b1;
        if ($isunknown(dac))      unknown[2]  = 1'b1;
        if ($isunknown(trim))     unknown[3]  = 1'b1;
        if ($isunknown(ofs))      unknown[4]  = 1'b1;
        if ($isunknown(inj_en))   unknown[5]  = 1'b1;
        if ($isunknown(cal_tie))  unknown[6]  = 1'b1;
        if ($isunknown(locked))   unknown[7]  = 1'b1;
        if ($isunknown(cal_fail)) unknown[8]  = 1'b1;
        if ($isunknown(ref_lost)) unknown[9]  = 1'b1;
    endtask

    task automatic clock(input int cycles);
        repeat (cycles) begin
            #HALF_PERIOD clk_ref = 1'b1;
            #HALF_PERIOD clk_ref = 1'b0;
        end
    endtask

    // SEQUENCE
    // Reset falls from unknown to give the asynchronous reset its edge. The
    // first check runs before any clock edge, so only that reset can define
    // the outputs there.
    initial begin
        #0.5 rst_n = 1'b0;
        #0.5;
        check_outputs();

        clock(2);
        check_outputs();

        rst_n = 1'b1;
        for (int n = 0; n < 4; n++) begin
            clock(1);
            check_outputs();
        end

        count = 0;
        for (int i = 0; i < 10; i++) begin
            if (unknown[i]) begin
                count++;
                case (i)
                    0: $display("unknown output: reg_rdata");
                    1: $display("unknown output: band");
                    2: $display("unknown output: dac");
                    3: $display("unknown output: trim");
                    4: $display("unknown output: ofs");
                    5: $display("unknown output: inj_en");
                    6: $display("unknown output: cal_tie");
                    7: $display("unknown output: locked");
                    8: $display("unknown output: cal_fail");
                    9: $display("unknown output: ref_lost");
                    default: ;
                endcase
            end
        end
        $display("x_outputs = %0d", count);
        $finish;
    end
endmodule
