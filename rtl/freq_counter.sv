// Counts div_clk edges over a window of 256 or 1024 clk_ref cycles.
module freq_counter (
    input  logic        clk_ref,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        long_window,
    output logic        done,             // one cycle, count valid from then on
    output logic [11:0] count
);
    // The div_clk side needs three of its own edges to close, and eight
    // clk_ref cycles cover a ring down to 0.4 of the reference rate.
    localparam logic [9:0] DRAIN = 10'd8;

    logic [9:0]  timer;
    logic        gate;
    logic        busy;
    logic        opening;
    logic        ref_gclk;
    logic [2:0]  gate_sync;              // two synchroniser stages, then the previous sample
    logic        div_gclk;
    logic [11:0] div_count;

    // REFERENCE SIDE, GATED WHILE IDLE
    clock_gate window_gate (
        .clk    (clk_ref),
        .enable (start | busy | done),
        .gclk   (ref_gclk)
    );

    always_ff @(posedge ref_gclk or negedge rst_n) begin
        if (!rst_n) begin
            timer   <= '0;
            gate    <= 1'b0;
            busy    <= 1'b0;
            opening <= 1'b0;
            done    <= 1'b0;
            count   <= '0;
        end else begin
            done <= 1'b0;
            // A start closes the gate first, so that a window cut short by a
            // new start still lets the div_clk side clear its count.
            if (start) begin
                busy    <= 1'b1;
                gate    <= 1'b0;
                opening <= 1'b1;
                timer   <= DRAIN;
            end else if (busy) begin
                if (timer != 10'd0)
                    timer <= timer - 10'd1;
                else if (opening) begin
                    opening <= 1'b0;
                    gate    <= 1'b1;
                    timer   <= long_window ? 10'd1023 : 10'd255;
                end else if (gate) begin
                    gate  <= 1'b0;
                    timer <= DRAIN;
                end else begin
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    count <= div_count;   // quiet by now, so no synchroniser
                end
            end
        end
    end

    // DIV_CLK SIDE
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            gate_sync <= '0;
        else
            gate_sync <= {gate_sync[1:0], gate};
    end

    clock_gate counter_gate (
        .clk    (div_clk),
        .enable (gate_sync[1]),
        .gclk   (div_gclk)
    );

    always_ff @(posedge div_gclk or negedge rst_n) begin
        if (!rst_n)
            div_count <= '0;
        else if (!gate_sync[2])
            div_count <= 12'd1;
        else if (div_count != 12'hFFF)
            div_count <= div_count + 12'd1;
    end
endmodule
