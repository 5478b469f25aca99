// One-hot select of the filter's nine sums from the TDC's thermometer word.
module tdc_pick (
    input  logic [7:0] tdc_q,
    output logic [8:0] pick     // bit c for a code of c - 4
);
    // Each thermometer bit steers one branch of a search over the count of
    // ones, so every bit reaches the select through one gate. A bubble moves
    // the pick by at most the bubble's own distance from the edge.
    assign pick[0] = !tdc_q[3] && !tdc_q[1] && !tdc_q[0];
    assign pick[1] = !tdc_q[3] && !tdc_q[1] &&  tdc_q[0];
    assign pick[2] = !tdc_q[3] &&  tdc_q[1] && !tdc_q[2];
    assign pick[3] = !tdc_q[3] &&  tdc_q[1] &&  tdc_q[2];
    assign pick[4] =  tdc_q[3] && !tdc_q[5] && !tdc_q[4];
    assign pick[5] =  tdc_q[3] && !tdc_q[5] &&  tdc_q[4];
    assign pick[6] =  tdc_q[3] &&  tdc_q[5] && !tdc_q[6];
    assign pick[7] =  tdc_q[3] &&  tdc_q[5] &&  tdc_q[6] && !tdc_q[7];
    assign pick[8] =  tdc_q[3] &&  tdc_q[5] &&  tdc_q[6] &&  tdc_q[7];
endmodule
