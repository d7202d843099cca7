// Two copies of the synthesised self-test counter, one for each window of the ones bench.
module ones_counter (
    input  wire       clk,
    input  wire       rst,
    input  wire       dout,
    input  wire       start_pos,
    input  wire       start_neg,
    output wire       busy_pos,
    output wire       busy_neg,
    output wire [8:0] count_pos,
    output wire [8:0] count_neg
);

    // The windows abut, and one counter needs an idle edge to take start, so each window
    // has its own copy.
    waitune_selftest positive (
        .clk   (clk),
        .rst   (rst),
        .start (start_pos),
        .dout  (dout),
        .busy  (busy_pos),
        .count (count_pos)
    );

    waitune_selftest negative (
        .clk   (clk),
        .rst   (rst),
        .start (start_neg),
        .dout  (dout),
        .busy  (busy_neg),
        .count (count_neg)
    );

endmodule
