`timescale 1ps/1ps
module ones_replay;

    logic       clk, rst, start_pos, start_neg, dout;
    logic       busy_pos, busy_neg;
    logic [8:0] count_pos, count_neg;

    ones_counter counter (
        .clk       (clk),
        .rst       (rst),
        .dout      (dout),
        .start_pos (start_pos),
        .start_neg (start_neg),
        .busy_pos  (busy_pos),
        .busy_neg  (busy_neg),
        .count_pos (count_pos),
        .count_neg (count_neg)
    );

    // EVENTS
    // A line holds a time in ps and the levels of clk, rst, start_pos, start_neg and dout
    // from that time on.
    string  path;
    integer file;
    integer fields;
    integer events = 0;
    time    at;
    logic   next_clk, next_rst, next_start_pos, next_start_neg, next_dout;

    initial begin
        if (!$value$plusargs("events=%s", path)) $fatal(1, "no +events=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %0s", path);

        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %b %b %b %b %b\n", at, next_clk, next_rst,
                             next_start_pos, next_start_neg, next_dout);
            if (fields != 6) $fatal(1, "event line %0d unread", events + 1);
            if (at < $time || (events > 0 && at == $time))
                $fatal(1, "event line %0d at %0d ps is not after %0d ps", events + 1, at, $time);
            #(at - $time);
            {clk, rst, start_pos, start_neg, dout} =
                {next_clk, next_rst, next_start_pos, next_start_neg, next_dout};
            events++;
        end
        $fclose(file);

        // The kit's flops switch 1 ns after their edge, so the counts are read 2 ns on.
        #2000;
        $display("events = %0d", events);
        $display("count_pos = %0d", count_pos);
        $display("count_neg = %0d", count_neg);
        $finish;
    end

    // BUSY CHANGES
    always @(busy_pos) $display("busy_pos %b %0d", busy_pos, $time);
    always @(busy_neg) $display("busy_neg %b %0d", busy_neg, $time);

endmodule
