`timescale 1ns/1ps
module logic_reset_bench;

    localparam real PERIOD = 31.25;
    parameter  int  RESET_CYCLES = 4;
    localparam int  CHECKED_CYCLES = 400;

    logic       clk = 1'b0;
    logic       rst = 1'b1;
    logic       q = 1'bx;
    logic       start = 1'b0;
    logic       dout, line_p, line_n, busy;
    logic [8:0] count;

    int seed = 7;
    int unknown = 0;
    int checks = 0;
    bit released = 1'b0;

    waitune_logic dut (
        .clk    (clk),
        .rst    (rst),
        .q      (q),
        .start  (start),
        .dout   (dout),
        .line_p (line_p),
        .line_n (line_n),
        .busy   (busy),
        .count  (count)
    );

    always #(PERIOD / 2) clk = ~clk;

    // INPUTS
    // The comparator output is unknown until its first decision and may stay unresolved
    // while the loop is held in reset, so q carries X there. Every input moves a quarter
    // period after the rising edge, clear of both clock edges.
    initial begin
        repeat (RESET_CYCLES + CHECKED_CYCLES + 2) begin
            @(posedge clk);
            #(PERIOD / 4);
            if (released)   q = $random(seed) & 1;
            else            q = ($random(seed) & 3) == 0 ? 1'bx : $random(seed) & 1;
            start = $random(seed) & 1;
        end
    end

    // RESET
    initial begin
        $timeformat(-9, 3, " ns", 0);
        repeat (RESET_CYCLES) @(posedge clk);
        #(PERIOD / 4);
        rst = 1'b0;
        @(posedge clk);
        released <= 1'b1;
    end

    // OUTPUTS AT EVERY EDGE
    task automatic judge(string signal, bit unresolved);
        checks++;
        if (unresolved) begin
            unknown++;
            if (unknown <= 10) $display("unknown %s at %0t", signal, $realtime);
        end
    endtask

    always @(posedge clk or negedge clk) begin
        if (released) begin
            judge("dout", $isunknown(dout));
            judge("line_p", $isunknown(line_p));
            judge("line_n", $isunknown(line_n));
            judge("busy", $isunknown(busy));
            judge("count", $isunknown(count));
        end
    end

    initial begin
        repeat (RESET_CYCLES + CHECKED_CYCLES + 1) @(posedge clk);
        #(PERIOD / 4);
        $display("checks = %0d", checks);
        $display("unknown = %0d", unknown);
        $finish;
    end

endmodule
