hbm: 2 kV HBM on every pin combination of the standard, the whole IP unpowered; or powered ({powered} = 1, zaps 1 and 2)
* Architecture, Benches: 100 pF charged to {vlevel} (.ic; 2 kV in the rows), 1.5 kohm, and a series
* 1.36 uH for a 2 ns 10-90 % rise (2.2 L / R); decay 150 ns. {zap} picks the pin zapped, the polarity
* and the grounded pin, the combinations that ANSI/ESDA/JEDEC JS-001 asks of a chip's non-supply pins
* (each against each supply pin, and against the other non-supply pins tied together; here the other
* pad alone), both polarities:
*   1: +PAD_P to VSS   2: -PAD_P to VSS   3: +PAD_P to VDD   4: -PAD_P to VDD
*   5: +PAD_N to VSS   6: -PAD_N to VSS   7: +PAD_N to VDD   8: -PAD_N to VDD
*   9: +PAD_P to PAD_N   10: -PAD_P to PAD_N   11: +PAD_N to PAD_P   12: -PAD_N to PAD_P
* The grounded pin sits on 1 mohm to the tester's ground, every other pin floats: the rails on 1 Gohm
* each (both float in zaps 9 to 12), the pad not zapped with its pad fixture only.
* The IP is unpowered (no source on VDD). Pins as an unpowered chip has them:
*   PAD_P/N the pad not zapped floating, with its pad fixture only (the link partner is unpowered too);
*   VCM     on 2 pF to VSS (its decoupling; the common-mode source is off);
*   IREF    on 1 pF and 1 Gohm to VSS (the reference source is off and high-impedance);
*   TRIM2..0 on 100 fF and 1 Gohm to VSS each (the unpowered register that drives them);
*   OUT_P/N on 20 fF to VSS each.
* The junction models' strength {esd_k} (models/esd_junction.sp) is 1 but in the degraded-junction
* rows (hbm_degraded_*), which set 0.5: each ladder junction then carries half its modelled current
* at any voltage, twice the resistance (the pending row hbm_junction_model).
* Rating mode ({rate} = 1, the row hbm_rating): the protection's HBM rating at the corner, by bisection
* over the level between 0 and 8 kV in six steps (125 V): the first level tried is 4 kV (the aim), and
* a level holds when every one of the twelve unpowered zaps keeps the thin-oxide stress vox_peak_v at
* or below 3.0 V and the reverse stress vrev_peak_v at or below 5.0 V (the rows' limits; vgs is part of
* vox). Each level runs the zaps in the order below (the first to fail first) and stops at the first
* that fails. The bisection runs on the two zaps that fail first (1: +2 kV into PAD_P, VSS grounded;
* 8: -2 kV into PAD_N, VDD grounded); the other ten then run at the level that it found, and if one of
* them fails, all twelve run 125 V lower, and lower, until a level holds.
* Where a higher level never holds where a lower one fails (the bisection's own premise), this is the
* twelve-zap bisection's level: no level that the whole set holds lies above the subset's, and the
* descent stops at the first that it holds. It runs 2 zaps, not 12, at each level that holds in the
* bisection (design review D1: the rating's CPU time).
* Prints rating_kv, the highest level that held (0 if none did; 7.875 if every level held: the search
* does not try 8 kV or above). The other figures are then not printed. Every run's verdict is logged
* as a line starting 'rating:'.
* Powered mode ({powered} = 1, design-review C1; rows hbm_pwr_*, zaps 1 and 2 only): VDD from {vdd}
* through 2 nH and 0.1 ohm (the package), VSS grounded, each pad on a 50 ohm source at 0.8 V (the
* powered link partner), VCM on 0.8 V, IREF 100 uA, trim code 100, and the run starts from the
* operating point (a supply step would fire the clamp). The HBM capacitor is then the equivalent
* uncharged 100 pF behind a {vhbm} step of 100 ps (the 1.36 uH sets the current's 2 ns rise), so the
* network is the same. (A 10 ps step stopped ngspice at 0.1 ps, 'timestep too small', at ss_0c zap 2
* after an earlier re-size of the ladder; at tt zap 1 both steps give the same figures to 4 digits.)
* With {powered} = 0 every powered element is a 0 V source behind 1 Tohm or
* a 0 A source, and the run is the unpowered one above (uic, the capacitor charged by .ic).
* Figures (all over the whole 1 us run, zap and tail):
*   vgs_peak_v    peak |Vgs| of either input transistor of the buffer. The pair's gates are the
*                 secondary stage's GATE_P/GATE_N, its sources the TAIL net, its drains OUT_N/OUT_P
*                 and its bulk VSS (a source-coupled pair; the probes are the top cell's nets).
*   vox_peak_v    peak gate-to-any-terminal voltage over every sg13_lv device: the pair (as above,
*                 its bulk the buffer's local VSS)
*                 and rx_term's six trim switches (gate GkB, drain NPk/NNk, source and well on VCM).
*   vrev_peak_v   peak reverse voltage over every ladder and clamp junction: for each ladder node
*                 (PAD, N2, N3, RX of both legs) and each GATE, node - VSS (the NMOS junction) and
*                 VDD - node (the PMOS junction), on its own core's rails (the bus model puts each
*                 block on local rails), taken at the ladder node (the reverse junction carries no
*                 current, so it sees the node, not the far side of the Ron model); and each block's
*                 VDD - VSS (the clamp and every device across the rails).
*   vrail_peak_v  peak VDD - VSS across a block: the larger of the two cores' and the clamp's.
*   vrail_late_v  the same from 200 ns (the end of the clamp's on-time at the shortest tau
*                 plus margin, more than 1.3 HBM decays) to 1 us: a late rise shows here.
*   ton_ns        time the clamp gate (xdut.xc.cg, against the clamp's VSS) stays above half of its peak.
* Peaks and the on-time are taken from vectors (vecmax, and a mean over a uniform 0.25 ns grid),
* not .meas, so no figure can keep an old value. The largest time step is 2 ns: ngspice's error control
* takes short steps through the zap's 2 ns rise and its fast parts, and long ones in the 150 ns decay and
* the clamp's on-time; at tt, ss_0c and ff_105c every peak agrees with a 0.25 ns largest step to 0.03 %
* (vrev in zap 2 to 0.2 %), in a tenth of the time (doc/characterisation.md, Sign-off time).
.include ../ip/genpadrx.sp
.include ../models/pad.sp

.param zap=1
.param vlevel=2000
.param rate=0
.param powered=0
.csparam powered={powered}
.csparam rate={rate}
.csparam vlevel={vlevel}
* the level's sign: odd zaps positive
.param vhbm={(zap == 1 || zap == 3 || zap == 5 || zap == 7 || zap == 9 || zap == 11) ? vlevel : 0 - vlevel}
* the pin zapped: PAD_N in zaps 5 to 8, 11 and 12, else PAD_P
.param zapn={((zap >= 5 && zap <= 8) || zap >= 11) ? 1 : 0}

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

* the grounded pin on 1 mohm, the floating rails on 1 Gohm, the floating pad on 1 Tohm
Rgvss VSS 0 {(zap == 1 || zap == 2 || zap == 5 || zap == 6) ? 1e-3 : 1e9}
Rgvdd VDD 0 {((zap == 3 || zap == 4 || zap == 7 || zap == 8) && powered < 0.5) ? 1e-3 : 1e9}
Rgpp PAD_P 0 {zap >= 11 ? 1e-3 : 1e12}
Rgpn PAD_N 0 {(zap == 9 || zap == 10) ? 1e-3 : 1e12}

* powered mode: supply through the package, pads on 50 ohm at 0.8 V, VCM, IREF and trims driven
Vsup VSUP 0 {powered > 0.5 ? vdd : 0}
Lsup VSUP VSUPL 2n
Rsup VSUPL VDD {powered > 0.5 ? 0.1 : 1e12}
Vpp SPP 0 {powered > 0.5 ? 0.8 : 0}
Rpp SPP PAD_P {powered > 0.5 ? 50 : 1e12}
Vpn SPN 0 {powered > 0.5 ? 0.8 : 0}
Rpn SPN PAD_N {powered > 0.5 ? 50 : 1e12}
Vcms SVCM 0 {powered > 0.5 ? 0.8 : 0}
Rcms SVCM VCM {powered > 0.5 ? 1 : 1e12}
Vref VREF 0 {powered > 0.5 ? vdd : 0}
Iref VREF IREF {powered > 0.5 ? 100u : 0}
Vt2 ST2 0 {powered > 0.5 ? vdd : 0}
Rt2s ST2 TRIM2 {powered > 0.5 ? 1 : 1e12}
.nodeset v(IREF)={powered > 0.5 ? 0.85 : 0} v(xdut.tail)={powered > 0.5 ? 0.3 : 0}
+ v(OUT_P)={powered > 0.5 ? 0.92 : 0} v(OUT_N)={powered > 0.5 ? 0.92 : 0} v(xdut.xc.cg)=0

* HBM network
Vhs HS 0 pwl(0 0 100p {powered > 0.5 ? vhbm : 0})
Chbm HV HS 100p ic={powered > 0.5 ? 0 : vhbm}
Lhbm HV HL 1.36u
Rhbm HL PAD_P {zapn > 0.5 ? 1e12 : 1.5k}
Rhbmn HL PAD_N {zapn > 0.5 ? 1.5k : 1e12}

.control
save v(VDD) v(VSS) v(PAD_P) v(PAD_N) v(xdut.rx_p) v(xdut.rx_n) v(xdut.xlp.n2) v(xdut.xlp.n3)
+ v(xdut.xln.n2) v(xdut.xln.n3) v(xdut.gate_p) v(xdut.gate_n) v(xdut.tail) v(OUT_P) v(OUT_N) v(VCM)
+ v(xdut.xt.np0) v(xdut.xt.np1) v(xdut.xt.np2) v(xdut.xt.nn0) v(xdut.xt.nn1) v(xdut.xt.nn2)
+ v(xdut.xt.g0b) v(xdut.xt.g1b) v(xdut.xt.g2b) v(xdut.xc.cg)
+ v(xdut.vddp) v(xdut.vssp) v(xdut.vddn) v(xdut.vssn) v(xdut.vddc) v(xdut.vssc)
* the runs' book-keeping lives in the const plot (each tran opens a new plot)
setplot const
let lo = 0
let hi = 8000
let level = vlevel
let nsteps = 1
let nz = 1
let nsub = 1
if rate > 0.5
  let nsteps = 6
  let nz = 12
  let nsub = 2
end
* the zaps in rating mode, the most stressed first: 1 and 8, the first to fail in the rating runs at
* every corner, then the rest by their stress at 2 kV (the hbm rows at tt); the first nsub of them are
* the bisection's subset
compose zorder values 1 8 4 5 9 10 11 12 2 3 6 7
* made here, so that the loops below assign them in this plot (a const. name is updated, not made)
let step = 0
let ok = 1
let iz = 0
let z = 0
let iz0 = 0
let izn = 1
* phase 1: the bisection on the subset; 2: the whole set at one level; 3: done
let phase = 1
while const.phase < 2.5
  if rate > 0.5
    if const.phase < 1.5
      let const.level = (const.lo + const.hi) / 2
      let const.iz0 = 0
      let const.izn = const.nsub
    end
  end
  let const.ok = 1
  let const.iz = const.iz0
  while const.iz < const.izn
    if rate > 0.5
      let const.z = const.zorder[const.iz]
      alterparam zap = $&const.z
      alterparam vlevel = $&const.level
      reset
    end
    if powered > 0.5
      tran 0.25n 1u 0 2n
    else
      tran 0.25n 1u 0 2n uic
    end
    if rate < 0.5
      wrdata hbm_wave.txt v(PAD_P) v(xdut.gate_p)-v(xdut.tail) v(xdut.gate_p)-v(xdut.vssc) v(xdut.vddp)-v(xdut.vssp) v(xdut.xc.cg)-v(xdut.vssc)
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
    let vcg = v(xdut.xc.cg) - v(xdut.vssc)
    if rate < 0.5
      echo "vgs_peak_v = $&vgs_pk"
      echo "vox_peak_v = $&vox"
      echo "vrev_peak_v = $&vrev"
      echo "vrail_peak_v = $&vrail_pk"
      * late rail and clamp on-time on a uniform 0.25 ns grid over the 1 us run (4001 points)
      linearize vrail vcg
      let vrail_late = vecmax(vrail * (time gt 200e-9))
      let half = vecmax(vcg) / 2
      let ton = mean(vcg gt half) * 1000
      echo "vrail_late_v = $&vrail_late"
      echo "ton_ns = $&ton"
    else
      let held = (vox le 3.0) * (vrev le 5.0)
      echo "rating: level $&const.level V, zap $&const.z: vox $&vox V, vrev $&vrev V, held $&held"
      if held < 0.5
        let const.ok = 0
        let const.iz = const.izn
      end
    end
    setplot const
    let const.iz = const.iz + 1
  end
  if rate > 0.5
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
        let const.iz0 = const.nsub
        let const.izn = const.nz
        if const.lo < 1
          let const.phase = 3
        end
      end
    else
      if const.ok > 0.5
        let const.lo = const.level
        let const.phase = 3
      else
        * a zap outside the subset failed: the whole set, 125 V lower, until a level holds
        let const.level = const.level - 125
        let const.iz0 = 0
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
  let rating = const.lo / 1000
  echo "rating_kv = $&rating"
end
.endc
.end
