`timescale 1ns/1ps
module logic_bench;

    localparam real PERIOD = 31.25;
    localparam int  SETTLE = 32;
    localparam int  WINDOW = 256;
    localparam int  SPREAD = 6;           // counts a 256-cycle window may stray from the input

    logic       clk = 1'b0;
    logic       rst = 1'b1;
    logic       start = 1'b0;
    real        vin = 0.0;
    logic       q, dout, line_p, line_n, busy;
    logic [8:0] count;
    real        x1, x2;

    int failures = 0;
    int checks = 0;

    waitune_model model (
        .clk    (clk),
        .line_p (line_p),
        .vin    (vin),
        .q      (q),
        .x1     (x1),
        .x2     (x2)
    );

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

    task automatic check(bit passed, string what);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // RETIMING AND LINE ENABLES, every cycle
    // q is taken at the falling edge and judged against dout half a period later.
    logic q_at_fall;
    logic rst_at_fall;
    int   retime_errors = 0;
    int   line_errors = 0;
    realtime retime_first = 0.0;
    realtime line_first = 0.0;
    bit   judged = 1'b0;

    always @(negedge clk) begin
        q_at_fall = q;
        rst_at_fall = rst;
    end

    always @(posedge clk) begin
        if (judged) begin
            if (dout !== (rst_at_fall ? 1'b0 : q_at_fall)) begin
                if (retime_errors == 0) retime_first = $realtime;
                retime_errors++;
            end
            if (line_p !== dout || line_n !== ~dout) begin
                if (line_errors == 0) line_first = $realtime;
                line_errors++;
            end
        end
        judged <= 1'b1;
    end

    // Inputs change a quarter period after the rising edge, clear of both edges.
    task automatic after_rise();
        @(posedge clk);
        #(PERIOD / 4);
    endtask

    task automatic check_reset_state(string when);
        check(busy === 1'b0, $sformatf("busy is %b %s", busy, when));
        check(count === 9'd0, $sformatf("count is %0d %s", count, when));
        check(dout === 1'b0 && line_p === 1'b0 && line_n === 1'b1,
              $sformatf("dout, line_p, line_n are %b%b%b %s", dout, line_p, line_n, when));
    endtask

    // ONE SELF-TEST WINDOW
    // start is raised before a rising edge, so that edge takes it. hold keeps start high
    // past the window, poke pulses start once while busy (0: never).
    task automatic window(real volts, bit hold, int poke, output int own);
        int high = 0;
        logic [8:0] held;
        own = 0;
        vin = volts;
        held = count;
        after_rise();
        start = 1'b1;
        after_rise();
        if (!hold) start = 1'b0;
        for (int cycle = 1; cycle <= SETTLE + WINDOW; cycle++) begin
            if (busy === 1'b1) high++;
            if (cycle == poke) start = 1'b1;
            if (cycle == poke + 1 && !hold) start = 1'b0;
            if (cycle < SETTLE + WINDOW && count !== held) begin
                check(1'b0, $sformatf("count moved to %0d during the window at cycle %0d",
                                      count, cycle));
                held = count;
            end
            @(posedge clk);
            if (cycle > SETTLE && dout === 1'b1) own++;
            #(PERIOD / 4);
        end
        check(high == SETTLE + WINDOW,
              $sformatf("busy lasted %0d cycles, not %0d", high, SETTLE + WINDOW));
        $display("window at %.3f V: %0d ones, count %0d", volts, own, count);
        check(busy === 1'b0, "busy still high after the window");
        check(count === own, $sformatf("count %0d against the bench's own %0d at %.3f V",
                                       count, own, volts));
        check(own >= (1.0 + volts) / 2.0 * WINDOW - SPREAD &&
              own <= (1.0 + volts) / 2.0 * WINDOW + SPREAD,
              $sformatf("%0d ones of %0d at %.3f V, the loop does not track its input",
                        own, WINDOW, volts));
    endtask

    int own;
    int kept;

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // RESET AT POWER-UP
        repeat (3) after_rise();
        check_reset_state("in reset");
        rst = 1'b0;
        repeat (40) after_rise();
        check(busy === 1'b0, "busy rose with no start");

        // WINDOWS, start pulsed
        window(0.25, 1'b0, 0, own);
        window(-0.25, 1'b0, 0, own);
        window(0.0, 1'b0, 100, own);        // start while busy is ignored
        window(0.85, 1'b0, 0, own);
        window(-0.85, 1'b0, 0, own);

        // START HELD: the window ends and the next begins one cycle later
        window(-0.25, 1'b1, 0, kept);
        after_rise();
        check(busy === 1'b1, "busy did not rise again with start held");

        // RESET DURING A COUNT
        repeat (100) after_rise();
        check(count === kept, $sformatf("count %0d not held at %0d in the next window",
                                        count, kept));
        start = 1'b0;
        rst = 1'b1;
        repeat (2) after_rise();
        check_reset_state("after a reset during a count");
        rst = 1'b0;
        repeat (SETTLE + WINDOW + 4) after_rise();
        check(busy === 1'b0 && count === 9'd0, "counter left idle after reset");

        check(retime_errors == 0,
              $sformatf("dout differed from q at the falling edge on %0d edges, first at %0t",
                        retime_errors, retime_first));
        check(line_errors == 0,
              $sformatf("line_p, line_n differed from dout, ~dout on %0d edges, first at %0t",
                        line_errors, line_first));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
