// Flags a stopped or stuck reference from the div_clk domain.
module ref_monitor (
    input  logic clk_ref,
    input  logic div_clk,
    input  logic rst_n,
    output logic ref_lost,               // div_clk domain, held until the clk_ref side has acted
    output logic lost_sync,              // ref_lost seen from clk_ref, for the status register
    output logic returned                // clk_ref domain, one cycle once REF runs again
);
    logic [2:0] gray;                    // REF edges, Gray-coded so that one bit moves an edge
    logic [2:0] sample [3];              // two synchroniser stages, then the previous sample
    logic [1:0] still;                   // edges without a change of the sampled count
    logic       armed;                   // a change has been seen since reset
    logic       lost;
    logic       held;
    logic [1:0] taken_sync;
    logic [1:0] held_sync;
    logic       taken;

    // REFERENCE SIDE
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            gray <= 3'd0;
        else
            gray <= next_gray(gray);
    end

    function automatic logic [2:0] next_gray(input logic [2:0] value);
        logic [2:0] binary;
        binary = {value[2], value[2] ^ value[1], value[2] ^ value[1] ^ value[0]} + 3'd1;
        return binary ^ (binary >> 1);
    endfunction

    // DIV_CLK SIDE
    // Two edges without a change flag the loss, which with the synchroniser
    // comes at most four div_clk edges after the first missing clk_ref edge.
    // A single REF toggle aliases when div_clk runs below the reference rate
    // during band search (it stood for two edges at 0.61 of the rate), so the
    // REF side counts modulo 8 instead: while REF runs, two samples in a row
    // can only be equal when div_clk runs above twice the reference rate, which
    // the ring never reaches. The check is armed by the first change, because
    // the samples stand still while the pipeline fills after reset.
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            sample[0]  <= '0;
            sample[1]  <= '0;
            sample[2]  <= '0;
            still      <= '0;
            armed      <= 1'b0;
            lost       <= 1'b0;
            held       <= 1'b0;
            taken_sync <= '0;
        end else begin
            sample[0]  <= gray;
            sample[1]  <= sample[0];
            sample[2]  <= sample[1];
            taken_sync <= {taken_sync[0], taken};
            if (sample[2] != sample[1]) begin
                still <= '0;
                armed <= 1'b1;
                lost  <= 1'b0;
            end else begin
                if (still != 2'd3)
                    still <= still + 2'd1;
                if (still >= 2'd1 && armed)
                    lost <= 1'b1;
            end
            if (lost)
                held <= 1'b1;
            else if (taken_sync[1])
                held <= 1'b0;
        end
    end

    assign ref_lost = lost | held;

    // HANDSHAKE BACK TO CLK_REF
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            held_sync <= '0;
            taken     <= 1'b0;
        end else begin
            held_sync <= {held_sync[0], held};
            taken     <= held_sync[1];
        end
    end

    assign lost_sync = held_sync[1];
    assign returned  = held_sync[1] & ~taken;
endmodule
