cdm: field-induced CDM (JS-002) on the unpowered IP, charged to {vcdm} and discharged through PAD_P ({pin} = 1) or PAD_N ({pin} = 2)
* Standard: ANSI/ESDA/JEDEC JS-002, charged device model, field-induced method. The device lies dead-bug
* on the field plate; the plate is raised to the test condition (TC), the device follows it by induction
* (no voltage across its capacitance to the plate), and a grounded pogo pin brought to one pin discharges
* it through an arc. Rows: TC 250 (cdm_vox, cdm_vrev), TC 500 as a stretch (cdm500_*), each through
* PAD_P and PAD_N, both polarities. {vcdm} is the signed TC: > 0 the device is charged positive and
* the current leaves it through the pin (ipeak counts its magnitude).
* Equivalent circuit (the usual lumped one of a FICDM tester):
*   the device's capacitance to the field plate, net by net (below); the field plate is node 0;
*   the pogo pin, Lpogo = 5 nH; the 1 ohm current sense (the disk resistor in the ground plane, Rsense);
*   the arc, Rarc = 47 ohm (a fixed resistance for a spark whose resistance falls within its first tens
*   of ps, with the rest of the head's loss).
*   Left out: the field plate's own capacitance to the ground plane (tens of pF, in series with the
*   device's {cdie}; the calibration below takes its effect in) and the device's capacitance to the
*   ground plane (its pins face it across millimetres: well under a tenth of the capacitance to the plate).
* Calibration: JS-002 sets each TC by the peak current of its verification modules; the small module is
*   6.8 pF (the large one 55 pF), and at TC 500 it reads 5.75 A (+-15 %) with the 1 GHz oscilloscope; the
*   currents scale with the TC, 2.9 A at TC 250. Lpogo and Rarc are set so that this network on a 6.8 pF
*   module reads that: the deck carries the module on the same head (Cmod, beside the device, driven by
*   the same step) and prints its peak at full bandwidth (imod_peak_a: 3.67 A at TC 250) and through a
*   1 GHz oscilloscope (imod_1g_a, a fourth-order Bessel low pass at -3 dB 1 GHz on the 1 ohm sense:
*   2.87 A at TC 250, 5.74 A at TC 500, at tt: within 1 % of the standard's figure), and its 10-90 %
*   rise at full bandwidth (imod_trise_ps: 111 ps; a 1 GHz oscilloscope reads about 280 ps).
*   5 nH is about a 1 cm pogo pin over the ground plane; at 3 to 10 nH the fitted resistance stays at
*   45 to 48 ohm and only the rise moves (77 to 182 ps).
* The device's capacitance to the field plate, {cdie} in all (the package's and the die's), and the die's
* decoupling on the IP's supply, {cdec}: the two deck parameters that stand for the package. Defaults, a
* small die in a small package (the TC 250 and TC 500 rows run on these):
*   VSS    2.5 pF  the substrate (the whole die's back, p-type, tied to VSS), the die's ground grid and
*                  the exposed paddle, with the VSS pins: the largest share;
*   VDD    1.0 pF  the VDD grid of the die and the plates of its decoupling, with the VDD pins;
*   PAD_P, PAD_N   0.15 pF each: the pin's lead and bond wire, and the bond pad;
*   VCM 20 fF, IREF 10 fF, TRIM2..0 and OUT_P/N 1 fF each: nets on the die, not pins; what they show
*                  to the plate through the mold (hundreds of um) is about 1 % of what they have to the
*                  substrate through the oxide (a few um), which is their load to VSS below (hbm's);
*   cdie = 3.835 pF, the sum of these (about 4 pF);
*   cdec = 10 pF from VDD to VSS (the least that the clamp_loop bench takes for the chip's and the
*                  package's decoupling); the IP's own decoupling block (315 pF, design review E1) is
*                  inside the IP, beside its clamp, and is not part of cdec.
* Another package: cdie is the whole capacitance to the plate; the two pads' 0.15 pF and the on-die nets'
* 35 fF stay as they are (a pin's own lead, wire and pad, and the die's nets, which a larger package does
* not grow), and the rest, the supply planes of the package and the die, is shared by VSS and VDD as in
* the small package, 2.5 : 1.0 (cdie 6.8 pF, JS-002's small verification module, gives VSS 4.62 and VDD
* 1.85 pF; 55 pF, its large module, VSS 39.0 and VDD 15.6 pF). The head (lpogo, rarc) stays as fitted on the
* small module: at another capacitance it is the same tester's head, not fitted anew on that module.
* The window grows with the die: {tstop} is 3 ns or 10 time constants of the discharge, (rarc + 1 ohm)
* cdie after the arc closes, whichever is longer (3 ns up to 6.1 pF; 3.3 ns at 6.8 pF, 26.5 ns at 55 pF).
* The IP is unpowered; its other pins as in benches/hbm.sp (unpowered): PAD_N (or PAD_P) with its pad
* fixture only, VCM on 2 pF, IREF on 1 pF and 1 Gohm, TRIM2..0 on 100 fF and 1 Gohm, OUT_P/N on 20 fF,
* all to VSS.
* No .ic: with the field plate as the reference, shifting every node by -vcdm leaves every branch's
* voltage and current as they were: the device charged to vcdm with the plate at vcdm and a grounded
* pogo is the uncharged device (the unpowered IP's DC state, all at 0 V) with the plate at 0 and the
* pogo's ground at -vcdm. The arc closes the path: the pogo's far end (TG) steps from 0 to -vcdm in
* 10 ps at t0 = 50 ps, and before that no current flows. Node voltages are those of the discharge less
* vcdm; every figure is a difference of two nodes or a current.
* Result at tt, TC 250: 3.2 A peak through the pin, 92 ps 10-90 % rise (a 1 GHz oscilloscope would
* read about 2.3 A); the discharge and its ringing end within 1.5 ns: the window is 3 ns at this die.
* Rating mode ({rate} = 1, the row cdm_rating): the protection's CDM capability at the corner, in amperes,
* which does not depend on the package: the highest TC at which all four discharges (PAD_P and PAD_N,
* both polarities) keep the thin-oxide stress vox_peak_v at or below 3.0 V and the reverse stress
* vrev_peak_v at or below 5.0 V (the TC 250 rows' limits), found by bisection over the TC between 0 and
* 1000 V in six steps (15.625 V; the first TC tried is 500 V, the stretch rows' TC), on this bench's die
* and decoupling (cdie, cdec). Each level runs the discharges in the order below (the first to fail
* first) and stops at the first that fails. The bisection runs on the two that fail first (-TC through
* PAD_P and through PAD_N); the other two then run at the TC that it found, and if one of them fails,
* all four run 15.625 V lower, and lower, until a TC holds (as the HBM bench's rating mode). Runs: at most
* 6 x 2 in the bisection and 2 at the level found, 14, unless it descends.
* Prints rating_tc_v, the highest TC that held (0 if none did; 984.375 if every TC held: the search does
* not try 1000 V), and rating_a, the rating: the peak pin current (ipeak_a, full bandwidth) at rating_tc_v
* of the limiting discharge, the one that failed at the lowest TC that failed (one step above rating_tc_v
* when the bisection ends on it); if none failed, the least of the four discharges' peaks at rating_tc_v;
* 0 if no TC held. The four discharges' peaks at one TC differ by under 1 % (3.18 to 3.20 A at TC 250, tt).
* Also rating_runs, the count of runs. The other figures are then not printed. Every run's verdict is
* logged as a line starting 'rating:'.
* Figures (over the whole window), with the HBM bench's definitions (the same measurement lines):
*   vgs_peak_v, vox_peak_v, vrev_peak_v, vrail_peak_v  as in benches/hbm.sp;
*   ipeak_a        peak magnitude of the pin's current (full bandwidth);
*   trise_ps       its 10-90 % rise to the first peak, on a uniform 1 ps grid;
*   imod_peak_a, imod_1g_a, imod_trise_ps  the 6.8 pF module on the same head (calibration, above);
*   cdie_pf, cdec_pf  the package that the run stands for (above).
* The largest time step is 5 ps: at tt every figure agreed with a 1.25 ps step to 0.02 % (imod_1g_a 0.6 %)
* with the oscilloscope as an XSPICE block; with it as the two sections below, every figure but imod_1g_a
* moved by at most 0.03 % against that block (imod_1g_a 2.871 against 2.851 A, 0.7 %), in 786 time points
* against 1207 (cdm at tt, all five blocks extracted).
.include ../ip/genpadrx.sp
.include ../models/pad.sp

* the conditions (signoff's values follow the deck and replace these)
.param pin=1
.param vcdm=250
* rating mode (the row cdm_rating sets 1)
.param rate=0
.csparam rate={rate}
* the tester's head
.param lpogo=5n
.param rarc=47
* the arc's closing: its start and rise
.param t0=50p
.param tarc=10p
* the package: the device's capacitance to the field plate, and the die's decoupling on the IP's supply
.param cdie=3.835p
.param cdec=10p
* what cdie does not scale: each pad's own (lead, bond wire, bond pad) and the on-die nets' (35 fF)
.param cfpad=150f
.param cfnets=35f
* the supply planes: the rest, shared by VSS and VDD 2.5 : 1.0 (3.5 pF in the small package)
.param cfrails={cdie - 2*cfpad - cfnets}
* the window (10 time constants of the discharge, at least 3 ns) and the largest time step
.param tstop={max(3n, t0 + tarc + 10*(rarc + 1)*cdie)}
.param tmax=5p
* The current tolerance at 10 pA (ngspice's default 1 pA): the discharge's currents are amperes, and at
* 1 pA one rating run (ss_105c_bcs, -265.625 V through PAD_P, all six blocks extracted) stopped at the
* window's last time point with 'timestep too small' on the branch current inside the tail mirror's
* level-shift rppd, whose node IREF floats on 1 pF and 1 Gohm; at 10 pA the same run ends, with the same
* vox and vrev to the printed digit.
.options abstol=1e-11
.csparam cdie={cdie}
.csparam cdec={cdec}
.csparam tstop={tstop}
.csparam tmax={tmax}

Xdut PAD_P PAD_N OUT_P OUT_N VCM IREF TRIM2 TRIM1 TRIM0 VDD VSS genpadrx
Xpadp PAD_P VSS pad
Xpadn PAD_N VSS pad
Cvcm VCM VSS 2p
Ciref IREF VSS 1p
Riref IREF VSS 1e9
Ct2 TRIM2 VSS 100f
Rt2 TRIM2 VSS 1e9
Ct1 TRIM1 VSS 100f
Rt1 TRIM1 VSS 1e9
Ct0 TRIM0 VSS 100f
Rt0 TRIM0 VSS 1e9
Cop OUT_P VSS 20f
Con OUT_N VSS 20f
Cdec VDD VSS {cdec}

* the device's capacitance to the field plate (node 0)
Cfss VSS 0 {cfrails*2.5/3.5}
Cfdd VDD 0 {cfrails*1.0/3.5}
Cfpp PAD_P 0 {cfpad}
Cfpn PAD_N 0 {cfpad}
Cfcm VCM 0 20f
Cfir IREF 0 10f
Cft2 TRIM2 0 1f
Cft1 TRIM1 0 1f
Cft0 TRIM0 0 1f
Cfop OUT_P 0 1f
Cfon OUT_N 0 1f

* the pogo pin on the chosen pad (the other pad's path is open), the arc, the 1 ohm sense, and the
* tester's ground stepping to -vcdm (Vip reads the pin's current, > 0 out of the device)
Rselp PAD_P POGO {pin == 1 ? 1e-3 : 1e12}
Rseln PAD_N POGO {pin == 2 ? 1e-3 : 1e12}
Lpogo POGO PL {lpogo}
Rarc PL PS {rarc}
Rsense PS PM 1
Vip PM TG 0
Vtg TG 0 pwl(0 0 {t0} 0 {t0 + tarc} {-vcdm})

* the small verification module (6.8 pF) on the same head, and a 1 GHz oscilloscope on its 1 ohm sense:
* a fourth-order Bessel low pass, -3 dB at 1 GHz (scipy.signal.bessel(4, 1, analog=True, norm='mag'))
Cmod MOD 0 6.8p
Lmod MOD ML {lpogo}
Rmarc ML MS {rarc}
Rmsense MS MM 1
Vim MM TG 0
* The filter is two state-variable sections of controlled sources and 1 pF capacitors, one for each of the
* polynomial's two pole pairs (w0 1.60335752 and 1.43017156 times 2 pi 1 GHz, Q 0.80553828 and 0.52193458:
* numpy.roots of its denominator 1 4.73055319 10.07016007 11.11539983 5.25819901), DC gain 1. Each
* section: C dx1/dt = w C (u - x2) - (w C / Q) x1, C dx2/dt = w C x1, so x2 / u = w^2 / (s^2 + s w/Q + w^2).
* Not the XSPICE s_xfer block of the same polynomial: with any XSPICE device in the circuit ngspice
* lowers trtol to 1 for the whole run, which took three times the time steps (1207 points at tt).
.param wsc=6.283185307e9 csc=1p
.param ws1={1.60335752*wsc} qs1=0.80553828 ws2={1.43017156*wsc} qs2=0.52193458
Gs1i 0 SC1 MS MM {ws1*csc}
Gs1f SC1 0 SC2 0 {ws1*csc}
Rs1q SC1 0 {qs1/(ws1*csc)}
Cs1a SC1 0 {csc}
Gs1o 0 SC2 SC1 0 {ws1*csc}
Cs1b SC2 0 {csc}
Gs2i 0 SC3 SC2 0 {ws2*csc}
Gs2f SC3 0 SCOPE 0 {ws2*csc}
Rs2q SC3 0 {qs2/(ws2*csc)}
Cs2a SC3 0 {csc}
Gs2o 0 SCOPE SC3 0 {ws2*csc}
Cs2b SCOPE 0 {csc}

.control
save v(VDD) v(VSS) v(PAD_P) v(PAD_N) v(xdut.rx_p) v(xdut.rx_n) v(xdut.xlp.n2) v(xdut.xlp.n3)
+ v(xdut.xln.n2) v(xdut.xln.n3) v(xdut.gate_p) v(xdut.gate_n) v(xdut.tail) v(OUT_P) v(OUT_N) v(VCM)
+ v(xdut.xt.np0) v(xdut.xt.np1) v(xdut.xt.np2) v(xdut.xt.nn0) v(xdut.xt.nn1) v(xdut.xt.nn2)
+ v(xdut.xt.g0b) v(xdut.xt.g1b) v(xdut.xt.g2b) v(xdut.xc.cg)
+ v(xdut.vddp) v(xdut.vssp) v(xdut.vddn) v(xdut.vssn) v(xdut.vddc) v(xdut.vssc) i(vip) i(vim) v(SCOPE)
* the runs' book-keeping lives in the const plot (each tran opens a new plot)
setplot const
let lo = 0
let hi = 1000
let level = 0
let nsteps = 1
let nd = 1
let nsub = 1
if rate > 0.5
  let nsteps = 6
  let nd = 4
  let nsub = 2
end
* the discharges in rating mode, the first to fail first: -TC through PAD_P, -TC through PAD_N (their
* reverse stress is the largest, 8.72 and 8.67 V at TC 250, the cdm bench at tt), then +TC through PAD_N
* and PAD_P; the first nsub of them are the bisection's subset
* (the signs made from an index: compose reads '-1 -1' as one expression)
compose dpin values 1 2 2 1
let dsgn = 2 * (vector(4) gt 1.5) - 1
* each discharge's peak pin current in the level being run, and at the last level that held
let ipkr = 0 * vector(4)
let ipkh = 0 * vector(4)
* the lowest level that failed, and the discharge that failed there (-1: none failed)
let flevel = 2000
let fd = -1
let nruns = 0
* made here, so that the loops below assign them in this plot (a const. name is updated, not made)
let step = 0
let ok = 1
let id = 0
let id0 = 0
let idn = 1
let dp = 0
let tcv = 0
let kk = 0
* phase 1: the bisection on the subset; 2: the whole set at one level; 3: done
let phase = 1
while const.phase < 2.5
  if rate > 0.5
    if const.phase < 1.5
      let const.level = (const.lo + const.hi) / 2
      let const.id0 = 0
      let const.idn = const.nsub
    end
  end
  let const.ok = 1
  let const.id = const.id0
  while const.id < const.idn
    if rate > 0.5
      let const.dp = const.dpin[const.id]
      let const.tcv = const.dsgn[const.id] * const.level
      alterparam pin = $&const.dp
      alterparam vcdm = $&const.tcv
      reset
    end
    tran 1p $&tstop 0 $&tmax uic
    if rate < 0.5
      wrdata cdm_wave.txt i(vip) v(PAD_P)-v(xdut.vssp) v(xdut.vddp)-v(PAD_P) v(xdut.vddc)-v(xdut.vssc)
+ v(xdut.gate_p)-v(xdut.vssc) v(xdut.gate_p)-v(OUT_N) v(PAD_N)-v(xdut.vssn) v(xdut.vddn)-v(PAD_N)
+ v(xdut.xc.cg)-v(xdut.vssc) i(vim) v(SCOPE)
    end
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
    * rails
    * the rail across each block: the cores' and the clamp's local VDD - VSS, the largest at each point
    let vra = abs(v(xdut.vddp) - v(xdut.vssp))
    let vrb = abs(v(xdut.vddn) - v(xdut.vssn))
    let vrc = abs(v(xdut.vddc) - v(xdut.vssc))
    let vrail = (vra + vrb + abs(vra - vrb)) / 2
    let vrail = (vrail + vrc + abs(vrail - vrc)) / 2
    let vrail_pk = vecmax(vrail)
    * the pin's current: its peak, and (below) the 10-90 % rise to its first peak on a uniform 1 ps grid (the
    * count of points before the peak that lie below 10 % and below 90 % of it: the rise is monotonic there)
    let ia = abs(i(vip))
    let ipk = vecmax(ia)
    if rate < 0.5
      echo "vgs_peak_v = $&vgs_pk"
      echo "vox_peak_v = $&vox"
      echo "vrev_peak_v = $&vrev"
      echo "vrail_peak_v = $&vrail_pk"
      echo "ipeak_a = $&ipk"
      let ib = abs(i(vim))
      let ipk = vecmax(ib)
      echo "imod_peak_a = $&ipk"
      let ipk = vecmax(abs(v(SCOPE)))
      echo "imod_1g_a = $&ipk"
      linearize ia ib
      let pk = vecmax(ia)
      let tpk = vecmax(time * (ia ge pk))
      let pre = time le tpk
      let tr = mean(pre * (ia lt 0.9 * pk) - pre * (ia lt 0.1 * pk)) * length(ia)
      echo "trise_ps = $&tr"
      let pk = vecmax(ib)
      let tpk = vecmax(time * (ib ge pk))
      let pre = time le tpk
      let tr = mean(pre * (ib lt 0.9 * pk) - pre * (ib lt 0.1 * pk)) * length(ib)
      echo "imod_trise_ps = $&tr"
      * the package that the run stands for
      let c = cdie * 1e12
      echo "cdie_pf = $&c"
      let c = cdec * 1e12
      echo "cdec_pf = $&c"
    else
      let held = (vox le 3.0) * (vrev le 5.0)
      echo "rating: TC $&const.tcv V through pin $&const.dp (1 PAD_P, 2 PAD_N): ipeak $&ipk A, vox $&vox V, vrev $&vrev V, held $&held"
      let const.ipkr[const.id] = ipk
      let const.nruns = const.nruns + 1
      if held < 0.5
        let const.ok = 0
        if const.level < const.flevel
          let const.flevel = const.level
          let const.fd = const.id
        end
        let const.id = const.idn
      end
    end
    setplot const
    let const.id = const.id + 1
  end
  if rate > 0.5
    if const.ok > 0.5
      * the level held: its discharges' peak currents are those at the last level that held
      let const.kk = const.id0
      while const.kk < const.idn
        let const.ipkh[const.kk] = const.ipkr[const.kk]
        let const.kk = const.kk + 1
      end
    end
    if const.phase < 1.5
      if const.ok > 0.5
        let const.lo = const.level
      else
        let const.hi = const.level
      end
      let const.step = const.step + 1
      if const.step >= const.nsteps
        * the subset's level: the rest of the set there (the subset has held at it)
        let const.phase = 2
        let const.level = const.lo
        let const.id0 = const.nsub
        let const.idn = const.nd
        if const.lo < 1
          let const.phase = 3
        end
      end
    else
      if const.ok > 0.5
        let const.lo = const.level
        let const.phase = 3
      else
        * a discharge outside the subset failed: the whole set, one step (15.625 V) lower, until a level holds
        let const.level = const.level - 15.625
        let const.id0 = 0
        let const.lo = 0
        if const.level < 1
          let const.phase = 3
        end
      end
    end
  else
    let const.phase = 3
  end
end
if rate > 0.5
  * the rating: the limiting discharge's peak pin current at the highest TC that held
  let rating = 0
  if const.lo > 0.5
    if const.fd > -0.5
      let rating = const.ipkh[const.fd]
      let dp = const.dpin[const.fd]
      let tcv = const.dsgn[const.fd] * const.lo
      echo "rating: limited by the discharge through pin $&dp (1 PAD_P, 2 PAD_N), which failed at $&const.flevel V; at TC $&tcv V it held with $&rating A"
    else
      let rating = vecmin(const.ipkh)
      echo "rating: every level tried held; the least of the four peak currents there"
    end
  end
  echo "rating_a = $&rating"
  echo "rating_tc_v = $&const.lo"
  echo "rating_runs = $&const.nruns"
end
.endc
.end
