// Retiming flop, dac line-driver enables and dc self-test counter of the modulator.
module waitune_logic (
    input  logic       clk,
    input  logic       rst,      // synchronous, active high
    input  logic       q,        // comparator decision, latched after the rising edge
    input  logic       start,    // sampled on the rising edge while idle
    output logic       dout,     // bit stream, changes on the falling edge
    output logic       line_p,   // enable of the driver that puts vrefp on dacp
    output logic       line_n,   // enable of the driver that puts vrefp on dacn
    output logic       busy,
    output logic [8:0] count     // ones of the last window, held until the next one ends
);

    // The two parts are kept apart so that synthesis can write the retiming flop as its
    // own netlist for the analog top and the counter as its own for the bit-count check.
    waitune_retime retime (
        .clk    (clk),
        .rst    (rst),
        .q      (q),
        .dout   (dout),
        .line_p (line_p),
        .line_n (line_n)
    );

    waitune_selftest selftest (
        .clk   (clk),
        .rst   (rst),
        .start (start),
        .dout  (dout),
        .busy  (busy),
        .count (count)
    );

endmodule

module waitune_retime (
    input  logic clk,
    input  logic rst,
    input  logic q,
    output logic dout,
    output logic line_p,
    output logic line_n
);

    // The comparator resolves after the rising edge, so the falling edge fixes the loop
    // delay at half a period whatever the comparator's resolution time.
    logic bit_q;

    always_ff @(negedge clk) begin
        if (rst) bit_q <= 1'b0;
        else     bit_q <= q;
    end

    assign dout   = bit_q;
    assign line_p = bit_q;
    assign line_n = ~bit_q;

endmodule

module waitune_selftest (
    input  logic       clk,
    input  logic       rst,
    input  logic       start,
    input  logic       dout,
    output logic       busy,
    output logic [8:0] count
);

    localparam int SETTLE = 32;
    localparam int WINDOW = 256;

    logic       settling;
    logic [8:0] cycles;
    logic [8:0] ones;

    always_ff @(posedge clk) begin
        if (rst) begin
            busy     <= 1'b0;
            settling <= 1'b0;
            cycles   <= '0;
            ones     <= '0;
            count    <= '0;
        end else if (!busy) begin
            if (start) begin
                busy     <= 1'b1;
                settling <= 1'b1;
                cycles   <= '0;
                ones     <= '0;
            end
        end else if (settling) begin
            cycles <= cycles + 9'd1;
            if (cycles == 9'(SETTLE - 1)) begin
                settling <= 1'b0;
                cycles   <= '0;
            end
        end else begin
            ones   <= ones + {8'd0, dout};
            cycles <= cycles + 9'd1;
            if (cycles == 9'(WINDOW - 1)) begin
                busy  <= 1'b0;
                count <= ones + {8'd0, dout};
            end
        end
    end

endmodule
