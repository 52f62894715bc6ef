// genpadrx_rnm_tb: self-checking testbench of the real-number model at one corner's parameters
// (rnm_params.svh, written by benches/model.py from that corner's block runs). It fails on any output
// that is not a finite number at any step, and checks the rest state, the gain's sign and size and the
// pad's and the gate's holds against the block runs' DC sweeps (the CHK_ values), not against the
// model's own parameters.
`timescale 1ps / 1fs
`include "rnm_params.svh"

module genpadrx_rnm_tb;
    logic clk = 1'b0;
    always #(DT * 1e12 / 2) clk = ~clk;

    real src_p, src_n, pad_p, pad_n, gate_p, gate_n, out_p, out_n;
    integer errors = 0;

    genpadrx_rnm `RNM_OVERRIDES dut (.clk(clk), .src_p(src_p), .src_n(src_n), .pad_p(pad_p), .pad_n(pad_n),
                                     .gate_p(gate_p), .gate_n(gate_n), .out_p(out_p), .out_n(out_n));

    function automatic bit finite(input real v);
        return (v == v) && (v < 1.0e3) && (v > -1.0e3);
    endfunction

    // Every output at every step: a NaN or a runaway fails.
    always @(negedge clk)
        if (!(finite(pad_p) && finite(pad_n) && finite(gate_p) && finite(gate_n) && finite(out_p) && finite(out_n))) begin
            if (errors < 5) $display("FAIL at %0t: an output is not a finite number", $time);
            errors = errors + 1;
        end

    task automatic near(input string what, input real got, input real want, input real tol);
        if (!(got >= want - tol && got <= want + tol)) begin
            $display("FAIL %s: %g V, the block run gives %g V (tolerance %g V)", what, got, want, tol);
            errors = errors + 1;
        end
    endtask

    // Drive both sources and wait 5 ns, long against every pole and delay.
    task automatic hold_at(input real p, input real n);
        src_p = p;
        src_n = n;
        #5000;
    endtask

    real dv;

    initial begin
        hold_at(VCM, VCM);
        near("rest: differential output", out_p - out_n, 0.0, 1e-4);
        near("rest: output common mode", (out_p + out_n) / 2, OCM_BUF, 1e-4);
        near("rest: gate", gate_p, GATE_VCM, 2e-3);

        // The gain's sign and size: CHK_DV differential at the sources, in both senses, against the
        // buffer's block run at the gates' DC difference (CHK_VOUT, positive: OUT_P rises with INP).
        dv = CHK_DV / 2;
        hold_at(VCM + dv, VCM - dv);
        if ((out_p - out_n > 0) != (CHK_VOUT > 0)) begin
            $display("FAIL gain sign: OUT_P - OUT_N = %g V, the block run gives %g V", out_p - out_n, CHK_VOUT);
            errors = errors + 1;
        end
        near("gain: differential output", out_p - out_n, CHK_VOUT, 0.05 * (CHK_VOUT > 0 ? CHK_VOUT : -CHK_VOUT));
        hold_at(VCM - dv, VCM + dv);
        near("gain, reversed: differential output", out_p - out_n, -CHK_VOUT, 0.05 * (CHK_VOUT > 0 ? CHK_VOUT : -CHK_VOUT));

        // The holds, one source at a time against the other at VCM, as the block run's sweep.
        hold_at(CHK_SRC_1, VCM); near("pad at the sweep's bottom", pad_p, CHK_PAD_1, HOLD_TOL);
                                 near("gate at the sweep's bottom", gate_p, CHK_GATE_1, HOLD_TOL);
        hold_at(CHK_SRC_2, VCM); near("pad halfway down", pad_p, CHK_PAD_2, HOLD_TOL);
                                 near("gate halfway down", gate_p, CHK_GATE_2, HOLD_TOL);
        hold_at(CHK_SRC_3, VCM); near("pad halfway up", pad_p, CHK_PAD_3, HOLD_TOL);
                                 near("gate halfway up", gate_p, CHK_GATE_3, HOLD_TOL);
        hold_at(CHK_SRC_4, VCM); near("pad at the sweep's top", pad_p, CHK_PAD_4, HOLD_TOL);
                                 near("gate at the sweep's top", gate_p, CHK_GATE_4, HOLD_TOL);
        // The N leg holds as the P leg does.
        hold_at(VCM, CHK_SRC_4); near("N pad at the sweep's top", pad_n, CHK_PAD_4, HOLD_TOL);
                                 near("N gate at the sweep's top", gate_n, CHK_GATE_4, HOLD_TOL);
        // Held gates still steer the buffer to its limit, with the gain's sign.
        hold_at(CHK_SRC_4, CHK_SRC_1);
        near("limit: differential output", out_p - out_n, CHK_VMAX, 0.05 * (CHK_VMAX > 0 ? CHK_VMAX : -CHK_VMAX));

        if (errors == 0) $display("PASS genpadrx_rnm_tb: rest, gain sign and size, holds at four sources, limit");
        else $fatal(1, "genpadrx_rnm_tb: %0d checks failed", errors);
        $finish;
    end
endmodule
