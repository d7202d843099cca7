// Testbench that runs the model with the retiming logic and writes its bit stream.
`timescale 1ps / 1fs

module model_tb;

    real fs, amplitude, frequency, level, phase;
    integer cycles, settle, file;
    string bits_path;

    logic clk = 1'b1;   // rising edges at whole periods, as in the transistor benches
    logic rst = 1'b1;
    logic q, dout, line_p, line_n, busy;
    logic [8:0] count;
    real vin = 0.0;
    real x1, x2;

    waitune_model model (.clk(clk), .line_p(line_p), .vin(vin), .q(q), .x1(x1), .x2(x2));
    waitune_logic logic_block (.clk(clk), .rst(rst), .q(q), .start(1'b0), .dout(dout),
                               .line_p(line_p), .line_n(line_n), .busy(busy), .count(count));

    initial begin
        if (!$value$plusargs("fs=%f", fs)) fs = 32e6;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
        if (!$value$plusargs("level=%f", level)) level = 0.0;
        if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 1024;
        if (!$value$plusargs("settle=%d", settle)) settle = 64;
        if (!$value$plusargs("bits=%s", bits_path)) bits_path = "bits.txt";
        file = $fopen(bits_path, "w");
        if (file == 0) begin
            $display("error: cannot write %s", bits_path);
            $finish;
        end
    end

    // CLOCK AND INPUT
    // The input moves on the model's own step, a 16th of a period.
    real period_ps;
    initial period_ps = 1e12 / fs;

    always #(period_ps / 2.0) clk = ~clk;

    always #(period_ps / 16.0)
        vin = level + amplitude * $sin(6.283185307179586 * frequency * $realtime * 1e-12 + phase);

    // STATE SWINGS, over the cycles written
    real x1_peak = 0.0, x2_peak = 0.0, x1_square = 0.0, x2_square = 0.0;
    integer samples = 0;
    integer cycle = 0;
    logic recording = 1'b0;

    always #(period_ps / 16.0) if (recording) begin
        if (x1 > x1_peak) x1_peak = x1;
        if (-x1 > x1_peak) x1_peak = -x1;
        if (x2 > x2_peak) x2_peak = x2;
        if (-x2 > x2_peak) x2_peak = -x2;
        x1_square = x1_square + x1 * x1;
        x2_square = x2_square + x2 * x2;
        samples = samples + 1;
    end

    // BIT STREAM, dout as it stands at each rising edge
    always @(posedge clk) begin
        if (cycle == 4) rst <= 1'b0;
        if (cycle >= settle) begin
            recording = 1'b1;
            $fwrite(file, "%0d\n", dout);
        end
        cycle = cycle + 1;
        if (cycle == settle + cycles) begin
            $fclose(file);
            $display("x1_peak_v = %.6f", x1_peak);
            $display("x2_peak_v = %.6f", x2_peak);
            $display("x1_rms_v = %.6f", $sqrt(x1_square / samples));
            $display("x2_rms_v = %.6f", $sqrt(x2_square / samples));
            $display("cycles = %0d", cycles);
            $finish;
        end
    end

endmodule
