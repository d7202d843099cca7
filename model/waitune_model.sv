// Real-number model of the modulator loop, with its parameters taken from block runs.
`timescale 1ps / 1fs

module waitune_model (
    input  logic clk,
    input  logic line_p,  // retimed bit, 1 puts vrefp on dacp
    input  real  vin,     // differential input, V
    output logic q,       // comparator decision
    output real  x1,      // integrator states, differential V
    output real  x2
);

    // PARAMETERS
    // Each cell current is a cubic in its input, one for each dac state, fitted to the
    // cell's dI/dV with the dac cell resting in that state. The defaults are the design:
    // G1 = 94 uS into 13.6 pF, int2 0.75/Ts from x1 and 0.375/Ts from the dac.
    real cell1 [0:7];   // A, A/V, A/V2, A/V3 with the dac low, then high
    real cell2 [0:7];
    real c1, c2;        // integrating capacitance a side
    real leak1, leak2;  // summing-node conductance over OTA gain
    real swing1, swing2;
    real k0;            // comparator threshold step per dac state
    real offset;        // comparator offset, referred to x2
    real sense;         // +1 when a higher x2 gives a one
    real delay1, delay2;
    real kick1;         // x1's wrong-way step at a dac step upward, V
    real kick_tau1;     // and its decay
    real vn;            // input-referred noise in the band, Vrms
    real band, fs;
    real step_ps;
    integer seed;

    function automatic real plusarg(input string name, input real fallback);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) value = fallback;
        return value;
    endfunction

    initial begin
        cell1[0] =  94e-6; cell1[1] = 94e-6; cell1[2] = 0.0; cell1[3] = 0.0;
        cell1[4] = -94e-6; cell1[5] = 94e-6; cell1[6] = 0.0; cell1[7] = 0.0;
        cell2[0] =  12e-6; cell2[1] = 24e-6; cell2[2] = 0.0; cell2[3] = 0.0;
        cell2[4] = -12e-6; cell2[5] = 24e-6; cell2[6] = 0.0; cell2[7] = 0.0;
        for (int k = 0; k < 8; k++) begin
            cell1[k] = plusarg($sformatf("cell1_%0d", k), cell1[k]);
            cell2[k] = plusarg($sformatf("cell2_%0d", k), cell2[k]);
        end
        c1      = plusarg("c1", 13.6e-12);
        c2      = plusarg("c2", 1.0e-12);
        leak1   = plusarg("leak1", 0.0);
        leak2   = plusarg("leak2", 0.0);
        swing1  = plusarg("swing1", 2.0);
        swing2  = plusarg("swing2", 2.0);
        k0      = plusarg("k0", 0.16);
        offset  = plusarg("offset", 0.0);
        sense   = plusarg("sense", 1.0);
        delay1  = plusarg("delay1", 1e-9);
        delay2  = plusarg("delay2", 1e-9);
        kick1   = plusarg("kick1", 0.0);
        kick_tau1 = plusarg("kick_tau1", 1e-9);
        vn      = plusarg("vn", 0.0);
        band    = plusarg("band", 250e3);
        fs      = plusarg("fs", 32e6);
        step_ps = 1e12 / fs / 16.0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
    end

    // STATE
    // x1 is the integrator's charge over C1 plus the kick, the part of each dac step that
    // passes through C1 into the OTA's output before its second stage takes it; int2 and
    // the swings see both.
    real    charge1 = 0.0;
    real    kick = 0.0;
    real    t_last = 0.0;
    real    u_noise = 0.0;
    integer d1 = -1;      // dac states as int1 and int2 see them
    integer d2 = -1;
    logic   line1 = 1'b0;
    logic   line2 = 1'b0;

    initial begin
        x1 = 0.0;
        x2 = 0.0;
        q  = 1'b0;
    end

    function automatic real current1(input integer d, input real v);
        integer base;
        base = (d > 0) ? 4 : 0;
        return cell1[base] + v * (cell1[base + 1] + v * (cell1[base + 2] + v * cell1[base + 3]));
    endfunction

    function automatic real current2(input integer d, input real v);
        integer base;
        base = (d > 0) ? 4 : 0;
        return cell2[base] + v * (cell2[base + 1] + v * (cell2[base + 2] + v * cell2[base + 3]));
    endfunction

    function automatic real clip(input real v, input real limit);
        if (v > limit) return limit;
        if (v < -limit) return -limit;
        return v;
    endfunction

    // INTEGRATORS
    // Forward Euler on int1, whose inputs are held over a step, and the trapezoid of x1
    // into int2, so that int2 sees the ramp that int1 makes within the step.
    task automatic advance();
        real now, h, x1_old, x1_mid;
        now = $realtime * 1e-12;
        h = now - t_last;
        if (h > 0.0) begin
            x1_old = x1;
            charge1 = clip(charge1 + h * (current1(d1, vin + u_noise) - leak1 * charge1) / c1, swing1);
            kick = kick * $exp(-h / kick_tau1);
            x1 = clip(charge1 + kick, swing1);
            x1_mid = 0.5 * (x1_old + x1);
            x2 = clip(x2 + h * (current2(d2, x1_mid) - leak2 * x2) / c2, swing2);
            t_last = now;
        end
    endtask

    always #(step_ps) advance();

    // DAC PATHS
    // Each dac current follows the retimed bit after its path's measured delay.
    always @(line_p) begin
        line1 <= #(delay1 * 1e12) line_p;
        line2 <= #(delay2 * 1e12) line_p;
    end

    always @(line1) begin
        advance();
        kick = kick + (line1 ? kick1 : -kick1);
        d1 = line1 ? 1 : -1;
    end

    always @(line2) begin
        advance();
        d2 = line2 ? 1 : -1;
    end

    // NOISE
    // White in the band, a new sample each clock, so the sample sigma is the band's rms
    // scaled by the ratio of Nyquist to band.
    function automatic real gauss();
        real a, b;
        a = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        b = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(a)) * $cos(6.283185307179586 * b);
    endfunction

    // COMPARATOR
    // Decides on the rising edge against x2, less the k0 step of the int2 dac lines.
    always @(posedge clk) begin
        advance();
        q <= #1000 sense * (x2 - k0 * d2 + offset) > 0.0;
        u_noise = vn * $sqrt(fs / 2.0 / band) * gauss();
    end

endmodule
