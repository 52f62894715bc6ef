poweroff: the IP unpowered while the link partner drives PRBS7 at 0.8 V common mode from 50 ohm
* Design review D7 (power-off with the link partner on). The chip is off and its partner on: VDD has no
* source, VSS is grounded (the two chips share ground), and the pads are driven as the prbs bench drives
* them. The ladder's gate-tied hv PMOS (drain on the pad, gate, source and n-well on VDD) conducts from
* the pad to VDD as soon as VDD lies below the pad: its channel, with the pad side as its source and
* |Vgs| = pad - VDD, carries far more than its P+/n-well junction (a leg's 804 um as one device, tt, pad
* 0.415 V above VDD: 0.18 mA in the channel, 0.17 nA in the junction). So the pads lift VDD until
* the rail's load takes what they give. This bench prints that current, that VDD, and the stresses on
* the unpowered devices.
* VDD's rail, as the rest of the unpowered chip presents it:
*   Cdec   1 nF to VSS: the rail's on-die decoupling (of the order of a nF: about 0.7 mm2 of 1.5 fF/um2
*          MIM, or MOS capacitance; the clamp_loop bench's 1 nF). It sets how fast VDD moves, not where
*          it settles. Vcd, a 0 V source in series, reads its current (see the checks below).
*   Rload  {rload} to VSS, the rest of the chip on that rail. The rows take two values:
*          1 Mohm, the light end (about 1 uA at 1 V: the leakage of this IP's own clamp and ladders,
*          0.3 uA at ff_105c by the leak row, and a few cells like it), where VDD rises most;
*          1 kohm, the heavy end (1 mA at 1 V, about what a powered lane of this IP draws, 1.1 mA at
*          tt), where the pads give most current. At the 0.3 to 0.7 V that VDD rises to, a real rail's
*          circuits are below their thresholds and draw less than such a resistor: 1 kohm is a bound,
*          not a typical rail.
* The other pins as an unpowered chip has them (as the hbm bench's unpowered pins): VCM on its 2 pF
* decoupling, IREF on 1 pF and 1 Gohm, TRIM2..0 on 100 fF and 1 Gohm each, OUT_P/N on 20 fF each; each
* pad on its 40 fF fixture (models/pad.sp).
* The partner: two 50 ohm sources in antiphase about 0.8 V with the prbs bench's PRBS7 (benches/prbs7.inc:
* 10 Gb/s, 25 ps edges, 200 mV pp differential open circuit). Each source is 0.8 V plus the pattern's
* swing scaled by RAMP, which is 0 at the operating point and rises to 1 in the first 25 ps: so the
* transient starts from the operating point with both pads at 0.8 V (the steady state of the DC part),
* and the pattern's first bit arrives as a half step within one edge time.
* Run: from the operating point, 15.24 ns: 2.54 ns (25 bits) that settle the start, then one whole
* PRBS7 period (12.7 ns) that is measured. The start's half step charges the pads' junctions once; the
* line, the termination, VCM and the gates settle within 0.5 ns: in a 38.1 ns run (tt, 1 Mohm) the mean
* of ipad over any 12.7 ns window from 0.5 ns on agrees within 0.02 % (the window from 0 reads 0.9 %
* high), and at 1 kohm the windows differ only by VDD's drift (0.5 % a period, below).
* VDD does not settle within the run: its time constant is the rail's capacitance over its
* small-signal conductance (the load and the pads' PMOS), about 0.1 us at 1 kohm and 50 us at
* 1 Mohm (tt); the pattern's extra current (the PMOS's exponential law averages the pads' swing of about
* +-25 mV upwards) moves VDD by 0.4 mV (1 kohm) and by microvolts (1 Mohm) within the run. Where VDD
* settles under the pattern is taken from a second operating point with the pads held at the
* pattern's two levels (0.85 V and 0.75 V open circuit): the antiphase pattern holds one pad at each
* level at every instant but its 25 ps edges, about an eighth of the time, when both sit nearer
* 0.8 V, so the estimate lies a little above the pattern's settled VDD. Checked at tt by holding VDD
* with a source and running the pattern (one period after 2.54 ns) at three voltages: the rail's mean
* net current crosses zero at 0.3783 V (1 kohm; estimate 0.3797 V) and 0.5773 V (1 Mohm; estimate
* 0.5803 V): the estimate is 1.3 to 3.0 mV high.
* Figures (ipad is the sum of both sources' currents into the pads: what flows into the unpowered chip;
* the differential signal current through the termination cancels in it):
*   ipad_dc_ma      ipad at the operating point, both pads at 0.8 V, in mA
*   vdd_op_v        VDD at that operating point
*   ipad_avg_ma     ipad's mean over the measured period (2.54 to 15.24 ns), in mA
*   ipad_peak_ma    ipad's largest value over the measured period, in mA
*   vdd_peak_v      VDD's largest value over the measured period
*   vdd_end_v       VDD at the end of the run (15.24 ns)
*   vdd_settle_v    VDD at the second operating point (pads held at the pattern's two levels): the
*                   estimate of where VDD settles under the pattern
*   ipad_settle_ma  ipad at that operating point, in mA
*   vox_peak_v      peak gate-to-any-terminal voltage over every sg13_lv device, over the whole run
*   vrev_peak_v     peak reverse voltage over every ladder and clamp junction, over the whole run
*                   (vox and vrev as the hbm bench defines them: its measurement blocks, copied as they are)
* Means and peaks of ipad and VDD are taken on a uniform 1 ps grid (linearize), the stresses from the
* vectors (vecmax); all are echoed from vectors, not .meas, so no figure can keep an old value.
* Checks: no figure is printed (so every row fails) unless both operating points are DC solutions
* (Cdec carries under 0.1 % of the load's current: a fallback to ngspice's transient operating point
* leaves it charging, as VDD's tau far outlasts that transient) and the transient starts from the first
* (VDD within 0.1 mV of it).
* Time step: at most 5 ps (five points an edge). Against 1 ps at tt every figure agrees within 0.2 %
* but the light load's sub-uA ipad, a difference of two +-0.5 mA source currents: its mean 0.5 % (4 nA)
* and its peak 1.7 % (35 nA) apart. 31 to 46 CPU seconds a run (signoff sim, all five blocks extracted).
.include ../ip/genpadrx.sp
.include ../models/pad.sp
.include prbs7.inc
.param rload=1e6
.csparam rload={rload}
* 1e15 ohm from every node to ground: the unpowered IP's nearly floating nodes (the log named a trim
* driver's inner node; at 0 C) left Newton, gmin and source stepping without a solution at ss_0c; with it
* the operating point converges at every corner. It draws under 1 fA a node (at ss_0c VDD agrees within
* 1 uV from 1e13 to 1e15 ohm).
.option rshunt=1e15

Xdut PAD_P PAD_N OUT_P OUT_N VCM IREF TRIM2 TRIM1 TRIM0 VDD 0 genpadrx
Xpadp PAD_P 0 pad
Xpadn PAD_N 0 pad
* the unpowered rail: decoupling and the rest of the chip (see above)
Vcd VDD CD 0
Cdec CD 0 1n
Rload VDD 0 {rload}
* the unpowered chip's other pins
Cvcm VCM 0 2p
Ciref IREF 0 1p
Riref IREF 0 1e9
Ct2 TRIM2 0 100f
Rt2 TRIM2 0 1e9
Ct1 TRIM1 0 100f
Rt1 TRIM1 0 1e9
Ct0 TRIM0 0 100f
Rt0 TRIM0 0 1e9
Cop OUT_P 0 20f
Con OUT_N 0 20f

* the powered partner: 0.8 V plus the pattern's swing times RAMP (0 at the operating point, 1 after 25 ps)
Vramp RAMP 0 dc 0 pwl(0 0 25p 1)
Bdp DRVP 0 V = 0.8 + (v(SRCP) - 0.8) * v(RAMP)
Bdn DRVN 0 V = 0.8 + (v(SRCN) - 0.8) * v(RAMP)
Rsp DRVP PAD_P 50
Rsn DRVN PAD_N 50

.control
set noaskquit
save v(VDD) v(DRVP) v(DRVN) v(PAD_P) v(PAD_N) v(xdut.rx_p) v(xdut.rx_n) v(xdut.xlp.n2) v(xdut.xlp.n3)
+ v(xdut.xln.n2) v(xdut.xln.n3) v(xdut.gate_p) v(xdut.gate_n) v(xdut.tail) v(OUT_P) v(OUT_N) v(VCM)
+ v(xdut.xt.np0) v(xdut.xt.np1) v(xdut.xt.np2) v(xdut.xt.nn0) v(xdut.xt.nn1) v(xdut.xt.nn2)
+ v(xdut.xt.g0b) v(xdut.xt.g1b) v(xdut.xt.g2b)
+ v(xdut.vddp) v(xdut.vssp) v(xdut.vddn) v(xdut.vssn) v(xdut.vddc) v(xdut.vssc) vcd#branch
* Each figure is kept as a string (set) and echoed at the end, once both operating points are shown to be
* DC solutions and the transient to start from the first: ngspice falls back to a 10 us transient when
* Newton, gmin and source stepping fail, and that would leave VDD (tau up to 50 us) short of its DC
* value. At a true operating point Cdec carries no current; a fallback leaves it charging.
let ok = 1
* 1. the operating point, both pads at 0.8 V (RAMP at its dc 0)
op
let ipdc = (v(drvp) - v(pad_p) + v(drvn) - v(pad_n)) / 50 * 1000
let vop = v(vdd)
if abs(i(vcd)) gt 1e-3 * vop / rload
  echo "poweroff: the first operating point is not a DC solution (Cdec carries $&i(vcd) A)"
  let ok = 0
end
set ipad_dc = "$&ipdc"
set vdd_op = "$&vop"
set vop_s = "$&vop"
set ok_s = "$&ok"
* 2. the pattern from that operating point (the transient's own operating point is the same one:
* RAMP's pwl starts at 0)
tran 1p 15.24n 0 5p
let ok = $ok_s
let vop = $vop_s
let ip = (v(drvp) - v(pad_p) + v(drvn) - v(pad_n)) / 50 * 1000
let vd = v(vdd)
let dv0 = vd[0] - vop
if abs(dv0) gt 1e-4
  echo "poweroff: the transient does not start from the operating point (VDD $&dv0 V from it)"
  let ok = 0
end
let vend = vd[length(vd) - 1]
set vdd_end = "$&vend"
* the buffer's pair: gate, source (TAIL), drain (OUT_N for the P gate, OUT_P for the N gate), bulk
* (the buffer's local VSS, the clamp's node VSSC)
let gp = v(xdut.gate_p)
let gn = v(xdut.gate_n)
let vs = v(xdut.tail)
let vgs_pk = vecmax(abs(gp - vs))
let t = vecmax(abs(gn - vs))
let vgs_pk = (vgs_pk + t + abs(vgs_pk - t)) / 2
let vox = vgs_pk
let t = vecmax(abs(gp - v(OUT_N)))
let vox = (vox + t + abs(vox - t)) / 2
let t = vecmax(abs(gn - v(OUT_P)))
let vox = (vox + t + abs(vox - t)) / 2
let t = vecmax(abs(gp - v(xdut.vssc)))
let vox = (vox + t + abs(vox - t)) / 2
let t = vecmax(abs(gn - v(xdut.vssc)))
let vox = (vox + t + abs(vox - t)) / 2
* rx_term's trim switches: gate to drain, gate to source and well (both VCM)
let t = vecmax(abs(v(xdut.xt.g0b) - v(xdut.xt.np0)))
let vox = (vox + t + abs(vox - t)) / 2
let t = vecmax(abs(v(xdut.xt.g1b) - v(xdut.xt.np1)))
let vox = (vox + t + abs(vox - t)) / 2
let t = vecmax(abs(v(xdut.xt.g2b) - v(xdut.xt.np2)))
let vox = (vox + t + abs(vox - t)) / 2
let t = vecmax(abs(v(xdut.xt.g0b) - v(xdut.xt.nn0)))
let vox = (vox + t + abs(vox - t)) / 2
let t = vecmax(abs(v(xdut.xt.g1b) - v(xdut.xt.nn1)))
let vox = (vox + t + abs(vox - t)) / 2
let t = vecmax(abs(v(xdut.xt.g2b) - v(xdut.xt.nn2)))
let vox = (vox + t + abs(vox - t)) / 2
let t = vecmax(abs(v(xdut.xt.g0b) - v(VCM)))
let vox = (vox + t + abs(vox - t)) / 2
let t = vecmax(abs(v(xdut.xt.g1b) - v(VCM)))
let vox = (vox + t + abs(vox - t)) / 2
let t = vecmax(abs(v(xdut.xt.g2b) - v(VCM)))
let vox = (vox + t + abs(vox - t)) / 2
* reverse junction stress on each block's local rails (the bus model): NMOS side node - VSS, PMOS side
* VDD - node for each leg's nodes on its own core's rails, and each block's VDD - VSS (the clamp and
* every device across the rails)
let vrev = vecmax(v(xdut.vddc) - v(xdut.vssc))
let t = vecmax(v(xdut.vddp) - v(xdut.vssp))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(v(xdut.vddn) - v(xdut.vssn))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(v(PAD_P) - v(xdut.vssp))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(v(xdut.vddp) - v(PAD_P))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(v(xdut.xlp.n2) - v(xdut.vssp))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(v(xdut.vddp) - v(xdut.xlp.n2))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(v(xdut.xlp.n3) - v(xdut.vssp))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(v(xdut.vddp) - v(xdut.xlp.n3))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(v(xdut.rx_p) - v(xdut.vssp))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(v(xdut.vddp) - v(xdut.rx_p))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(gp - v(xdut.vssp))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(v(xdut.vddp) - gp)
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(v(PAD_N) - v(xdut.vssn))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(v(xdut.vddn) - v(PAD_N))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(v(xdut.xln.n2) - v(xdut.vssn))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(v(xdut.vddn) - v(xdut.xln.n2))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(v(xdut.xln.n3) - v(xdut.vssn))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(v(xdut.vddn) - v(xdut.xln.n3))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(v(xdut.rx_n) - v(xdut.vssn))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(v(xdut.vddn) - v(xdut.rx_n))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(gn - v(xdut.vssn))
let vrev = (vrev + t + abs(vrev - t)) / 2
let t = vecmax(v(xdut.vddn) - gn)
let vrev = (vrev + t + abs(vrev - t)) / 2
set vox_peak = "$&vox"
set vrev_peak = "$&vrev"
* ipad and VDD on a uniform 1 ps grid: points 2540 to 15240 are the measured period, 2.54 to 15.24 ns
linearize ip vd
let ipavg = mean(ip[2540,15240])
let ippk = vecmax(ip[2540,15240])
let vpk = vecmax(vd[2540,15240])
set ipad_avg = "$&ipavg"
set ipad_peak = "$&ippk"
set vdd_peak = "$&vpk"
set ok_s = "$&ok"
* 3. the settled estimate: the operating point with the pads held at the pattern's two levels (RAMP at
* its dc 1, each source at its pattern's value at time 0: 0.85 V on PAD_P's, 0.75 V on PAD_N's)
alter vramp dc = 1
op
let ok = $ok_s
let ipset = (v(drvp) - v(pad_p) + v(drvn) - v(pad_n)) / 50 * 1000
let vset = v(vdd)
if abs(i(vcd)) gt 1e-3 * vset / rload
  echo "poweroff: the second operating point is not a DC solution (Cdec carries $&i(vcd) A)"
  let ok = 0
end
* no figure is printed unless all three checks hold (a missing figure fails its row)
if ok gt 0.5
  echo "ipad_dc_ma = $ipad_dc"
  echo "vdd_op_v = $vdd_op"
  echo "ipad_avg_ma = $ipad_avg"
  echo "ipad_peak_ma = $ipad_peak"
  echo "vdd_peak_v = $vdd_peak"
  echo "vdd_end_v = $vdd_end"
  echo "vdd_settle_v = $&vset"
  echo "ipad_settle_ma = $&ipset"
  echo "vox_peak_v = $vox_peak"
  echo "vrev_peak_v = $vrev_peak"
end
.endc
.end
