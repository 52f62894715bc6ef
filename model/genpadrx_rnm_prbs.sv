// genpadrx_rnm_prbs: the real-number model on the prbs bench's PRBS7 (prbs7_bits.mem and the source's
// constants in rnm_params.svh, both written by benches/model.py from benches/prbs7.py): each source at
// VCM +- SWING, a change ramping over EDGE from the bit's start, three periods; the last 12.8 ns of
// OUT_P - OUT_N go to model_out.txt every picosecond, as the prbs deck writes its waveform.
`timescale 1ps / 1fs
`include "rnm_params.svh"

module genpadrx_rnm_prbs;
    localparam integer NBITS = 127;
    localparam real T_START = 25.3e-9, T_STOP = 38.1e-9;   // s, the prbs deck's saved window

    logic clk = 1'b0;
    always #(DT * 1e12 / 2) clk = ~clk;

    logic bits [0:NBITS-1];
    real src_p, src_n, pad_p, pad_n, gate_p, gate_n, out_p, out_n;
    real t, tau, level, from;
    integer k, fd, step;

    genpadrx_rnm `RNM_OVERRIDES dut (.clk(clk), .src_p(src_p), .src_n(src_n), .pad_p(pad_p), .pad_n(pad_n),
                                     .gate_p(gate_p), .gate_n(gate_n), .out_p(out_p), .out_n(out_n));

    // The P source's excursion from VCM at time t: the bit's level, ramped from the previous one.
    function automatic real excursion(input real t);
        integer k, prev;
        real tau, a, b;
        k = $rtoi(t / UI) % NBITS;
        prev = (k + NBITS - 1) % NBITS;
        tau = t - $floor(t / UI) * UI;
        a = bits[prev] ? SWING : -SWING;
        b = bits[k] ? SWING : -SWING;
        return (bits[k] != bits[prev] && tau < EDGE) ? a + (b - a) * tau / EDGE : b;
    endfunction

    initial begin
        $readmemb("prbs7_bits.mem", bits);
        for (k = 0; k < NBITS; k = k + 1)
            if (bits[k] !== 1'b0 && bits[k] !== 1'b1) $fatal(1, "prbs7_bits.mem: bit %0d is not 0 or 1", k);
        fd = $fopen("model_out.txt", "w");
        if (fd == 0) $fatal(1, "cannot write model_out.txt");
        src_p = VCM + excursion(0.0);
        src_n = VCM - excursion(0.0);
        step = 0;
    end

    // The sources move on the falling edge, the model steps on the rising one.
    always @(negedge clk) begin
        step = step + 1;
        t = step * DT;
        src_p = VCM + excursion(t);
        src_n = VCM - excursion(t);
        if (t >= T_START - DT / 2 && (step % $rtoi(1e-12 / DT + 0.5)) == 0)
            $fdisplay(fd, "%.6e %.9e", t, out_p - out_n);
        if (!(out_p == out_p)) $fatal(1, "the output is not a number at %g s", t);
        if (t >= T_STOP - DT / 2) begin
            $fclose(fd);
            $display("PASS genpadrx_rnm_prbs: %0d steps, model_out.txt written", step);
            $finish;
        end
    end
endmodule
