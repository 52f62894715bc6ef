// genpadrx_rnm: a real-number model of the genpadrx receive front end, from the 50 ohm sources at the
// pads to the buffer's outputs. Each leg holds its pad and its gate by DC transfers that bend, at a
// level on either side of the common mode, from their middle slope to a smaller one, and carries the
// source-to-gate transfer as a gain, a delay and poles; the buffer limits at its tail current times its
// load (a tanh) and then has its own delay and poles. Every value comes from block runs at one corner
// (benches/model.py writes them); time runs in fixed steps of DT, one step a rising edge of clk.
`timescale 1ps / 1fs

module genpadrx_rnm #(
    parameter real DT = 0.25e-12,     // s, the step: clk's period
    parameter real VCM = 0.8,         // V, the sources' and the termination's common mode
    // The pad, from the source's open-circuit voltage (static: the line's reflections are left out)
    parameter real PAD_VCM = 0.8,     // V, the pad with the source at VCM
    parameter real K_PAD = 0.5,       // V/V, the pad's slope against the source about VCM
    parameter real PAD_HI = 1.9,      // V, the level at which the ladder holds the pad ...
    parameter real S_PAD_HI = 0.1,    // V/V, ... its slope against the source beyond it ...
    parameter real W_PAD_HI = 0.3,    // V, ... and the source's span over which the slope bends
    parameter real PAD_LO = -0.6,     // V, the same below the common mode
    parameter real S_PAD_LO = 0.25,   // V/V
    parameter real W_PAD_LO = 0.05,   // V
    // The gate behind the secondary stage, from the source: DC transfer, then delay and poles
    parameter real GATE_VCM = 0.8,    // V
    parameter real K_GATE = 0.47,     // V/V, the source-to-gate gain at low frequency
    parameter real GATE_HI = 1.7,     // V, the level at which the secondary stage holds the gate, ...
    parameter real S_GATE_HI = 0.05,  // V/V, ... its slope beyond ...
    parameter real W_GATE_HI = 0.3,   // V, ... and its bend
    parameter real GATE_LO = -0.45,   // V
    parameter real S_GATE_LO = 0.15,  // V/V
    parameter real W_GATE_LO = 0.05,  // V
    parameter real TD_GATE = 0.0,     // s, delay
    parameter real P1_GATE = 0.0,     // Hz, real poles (0: none)
    parameter real P2_GATE = 0.0,
    parameter real F_GATE = 0.0,      // Hz, a complex pole pair's natural frequency (0: none) ...
    parameter real Q_GATE = 0.7,      // ... and its Q
    // The buffer: gain, limit, output common mode, delay and poles
    parameter real A_BUF = 2.0,       // V/V, differential gain at low frequency (signed)
    parameter real VSW_BUF = 0.5,     // V, the differential output's limit, tail current times load
    parameter real OCM_BUF = 0.9,     // V, the outputs' common mode
    parameter real TD_BUF = 0.0,      // s
    parameter real P1_BUF = 0.0,      // Hz (0: none)
    parameter real P2_BUF = 0.0,
    parameter real F_BUF = 0.0,
    parameter real Q_BUF = 0.7
) (
    input  logic clk,
    input  real  src_p, src_n,        // V, each pad's 50 ohm source, open circuit
    output real  pad_p, pad_n,        // V
    output real  gate_p, gate_n,      // V, the buffer's inputs
    output real  out_p, out_n         // V
);
    real u_p, u_n, y_buf, out_d;

    // Each leg: the pad held by the ladder; the source's excursion through the gate's dynamics, then held.
    assign pad_p = held(src_p - VCM, PAD_VCM, K_PAD, PAD_HI, S_PAD_HI, W_PAD_HI, PAD_LO, S_PAD_LO, W_PAD_LO);
    assign pad_n = held(src_n - VCM, PAD_VCM, K_PAD, PAD_HI, S_PAD_HI, W_PAD_HI, PAD_LO, S_PAD_LO, W_PAD_LO);
    rnm_dynamics #(.DT(DT), .TD(TD_GATE), .P1(P1_GATE), .P2(P2_GATE), .F0(F_GATE), .Q(Q_GATE))
        leg_p (.clk(clk), .x(src_p - VCM), .y(u_p));
    rnm_dynamics #(.DT(DT), .TD(TD_GATE), .P1(P1_GATE), .P2(P2_GATE), .F0(F_GATE), .Q(Q_GATE))
        leg_n (.clk(clk), .x(src_n - VCM), .y(u_n));
    assign gate_p = held(u_p, GATE_VCM, K_GATE, GATE_HI, S_GATE_HI, W_GATE_HI, GATE_LO, S_GATE_LO, W_GATE_LO);
    assign gate_n = held(u_n, GATE_VCM, K_GATE, GATE_HI, S_GATE_HI, W_GATE_HI, GATE_LO, S_GATE_LO, W_GATE_LO);

    // The buffer: the pair steers at most its tail current into the loads, VSW = I_tail R_L.
    assign y_buf = VSW_BUF * tanh_(A_BUF * (gate_p - gate_n) / VSW_BUF);
    rnm_dynamics #(.DT(DT), .TD(TD_BUF), .P1(P1_BUF), .P2(P2_BUF), .F0(F_BUF), .Q(Q_BUF))
        buffer (.clk(clk), .x(y_buf), .y(out_d));
    assign out_p = OCM_BUF + out_d / 2;
    assign out_n = OCM_BUF - out_d / 2;

    // A DC transfer with its holds, x the source's excursion from VCM: slope K about Y0; at the level
    // HI (LO) the slope bends, over about W of source, to S_HI (S_LO), as the diodes and the clamp take
    // the current. y = Y0 + K x - (K - S_HI) W_HI ln(1 + e^((x - x_HI) / W_HI)) + (K - S_LO) W_LO ln(1 + e^((x_LO - x) / W_LO)).
    function automatic real held(input real x, input real y0, input real k, input real hi, input real s_hi,
                                 input real w_hi, input real lo, input real s_lo, input real w_lo);
        real x_hi, x_lo;
        x_hi = (hi - y0) / k;
        x_lo = (lo - y0) / k;
        return y0 + k * x - (k - s_hi) * w_hi * softplus((x - x_hi) / w_hi)
                          + (k - s_lo) * w_lo * softplus((x_lo - x) / w_lo);
    endfunction

    // ln(1 + e^z), without overflow.
    function automatic real softplus(input real z);
        return (z > 30.0) ? z : $ln(1.0 + $exp(z));
    endfunction

    function automatic real tanh_(input real x);
        return (x > 20.0) ? 1.0 : (x < -20.0) ? -1.0 : (1.0 - $exp(-2.0 * x)) / (1.0 + $exp(-2.0 * x));
    endfunction
endmodule

// A delay, up to two real poles and one complex pair, each a first- or second-order section stepped
// at DT; unity gain at DC. A pole at p: y += (1 - exp(-2 pi p DT)) (x - y), exact for x held over the
// step. A pair at F0, Q: y'' = w0^2 (x - y) - (w0 / Q) y', semi-implicit Euler (w0 DT stays below 0.1).
module rnm_dynamics #(
    parameter real DT = 0.25e-12,
    parameter real TD = 0.0,
    parameter real P1 = 0.0,
    parameter real P2 = 0.0,
    parameter real F0 = 0.0,
    parameter real Q = 0.7
) (
    input  logic clk,
    input  real  x,
    output real  y
);
    localparam real PI = 3.14159265358979;
    localparam integer NMAX = 2000;   // delay line's length, 500 ps at 0.25 ps
    localparam integer N = (TD > 0.0) ? $rtoi(TD / DT + 0.5) : 0;
    localparam real A1 = (P1 > 0.0) ? 1.0 - $exp(-2.0 * PI * P1 * DT) : 1.0;
    localparam real A2 = (P2 > 0.0) ? 1.0 - $exp(-2.0 * PI * P2 * DT) : 1.0;
    localparam real W0 = 2.0 * PI * F0;

    real line [0:NMAX];               // the delay line, a ring: line[at] is the newest sample
    real xd, y1, y2, v, yp;
    integer k, at;

    initial begin
        if (N > NMAX) $fatal(1, "rnm_dynamics: delay %g s exceeds %0d steps", TD, NMAX);
        if (F0 > 0.0 && W0 * DT > 0.1) $fatal(1, "rnm_dynamics: pair at %g Hz too fast for step %g s", F0, DT);
        for (k = 0; k <= NMAX; k = k + 1) line[k] = 0.0;
        y1 = 0.0; y2 = 0.0; v = 0.0; yp = 0.0; at = 0;
    end

    always @(posedge clk) begin
        at = (at + 1) % (NMAX + 1);
        line[at] = x;
        xd = line[(at + NMAX + 1 - N) % (NMAX + 1)];
        y1 = y1 + A1 * (xd - y1);
        y2 = y2 + A2 * (y1 - y2);
        if (F0 > 0.0) begin
            v = v + DT * (W0 * W0 * (y2 - yp) - W0 / Q * v);
            yp = yp + DT * v;
        end else begin
            yp = y2;
        end
    end
    assign y = yp;
endmodule
