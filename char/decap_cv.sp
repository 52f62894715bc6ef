* decap_cv: the decoupling block's MOS connection, C(V) from 0 to 3 V of rail, tt 27 C.
* One sg13_hv device of one unit tile's fingers (10 fingers of 10 um, L 1.5 um; 150 um2 of gate) in
* each of three connections between a rail node and ground, C = Im(I) / (2 pi 10 MHz) from an .ac at
* each rail voltage (0 to 3 V in 0.1 V steps):
*   ninv: NMOS in inversion, gate on the rail, source, drain and bulk on ground;
*   pacc: PMOS in accumulation, gate on the rail, source, drain and n-well on ground;
*   pinv: PMOS in inversion, gate on ground, source, drain and n-well on the rail (the n-well's
*         junction to the substrate is not in the device's card and is not counted here).
* Each prints C at 0, 1.2 and 3 V in fF per um2 of gate and its charge-average over 0 to 3 V
* (Q(3 V) / 3 V, what a 0 to 3 V CDM rail rise sees). Then the chosen connection's series resistance
* at 1.5 GHz, Re(1/Y), on the kit's RF card (rfmode=1: non-quasi-static channel, gate and bulk
* resistance networks), for L 1, 1.5 and 2 um at 1.2 V and 3 V, as ohm um2 of gate (R times area:
* divide by the block's gate area for the block's figure).
.lib @PDK@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib @PDK@/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include @ROOT@/ip/decap.sp
.temp 27
.options method=gear reltol=1e-4

VA ra 0 dc 0 ac 1
VB rb 0 dc 0 ac 1
VC rc 0 dc 0 ac 1
VK rk 0 dc 0 ac 1
XK rk 0 decap
XNI 0 ra 0 0 sg13_hv_nmos w=100u l=1.5u ng=10
XPA 0 rb 0 0 sg13_hv_pmos w=100u l=1.5u ng=10
XPI rc 0 rc rc sg13_hv_pmos w=100u l=1.5u ng=10
* NMOS in inversion, RF card at three lengths and the default card at 1.5 um (10 fingers of 10 um each)
VR1 r1 0 dc 1.2 ac 1
VR2 r2 0 dc 1.2 ac 1
VR3 r3 0 dc 1.2 ac 1
VR4 r4 0 dc 1.2 ac 1
XR1 0 r1 0 0 sg13_hv_nmos w=10u l=1.0u ng=1 m=10 rfmode=1
XR2 0 r2 0 0 sg13_hv_nmos w=10u l=1.5u ng=1 m=10 rfmode=1
XR3 0 r3 0 0 sg13_hv_nmos w=10u l=2.0u ng=1 m=10 rfmode=1
XR4 0 r4 0 0 sg13_hv_nmos w=10u l=1.5u ng=1 m=10

.control
set num_threads=1
set noaskquit
let area = 150
let nv = 31
let cni = vector(nv)
let cpa = vector(nv)
let cpi = vector(nv)
let cbk = vector(nv)
let k = 0
while k < nv
  let vv = k * 0.1
  alter VA dc = $&vv
  alter VB dc = $&vv
  alter VC dc = $&vv
  alter VK dc = $&vv
  ac lin 1 10e6 10e6
  let cni[k] = imag(i(VA)) / (2*pi*10e6) * 1e15 / area
  let cpa[k] = imag(i(VB)) / (2*pi*10e6) * 1e15 / area
  let cpi[k] = imag(i(VC)) / (2*pi*10e6) * 1e15 / area
  let cbk[k] = -imag(i(VK)) / (2*pi*10e6) * 1e12
  destroy all
  let k = k + 1
end
* charge average over 0..3 V: trapezoid sum of C dV over 3 V
let qni = (mean(cni) * nv - (cni[0] + cni[30]) / 2) * 0.1 / 3
let qpa = (mean(cpa) * nv - (cpa[0] + cpa[30]) / 2) * 0.1 / 3
let qpi = (mean(cpi) * nv - (cpi[0] + cpi[30]) / 2) * 0.1 / 3
let a0 = abs(cni[0])
let a12 = abs(cni[12])
let a30 = abs(cni[30])
let aq = abs(qni)
echo "ninv_c0_ff_um2 = $&a0"
echo "ninv_c12_ff_um2 = $&a12"
echo "ninv_c30_ff_um2 = $&a30"
echo "ninv_cavg_ff_um2 = $&aq"
let a0 = abs(cpa[0])
let a12 = abs(cpa[12])
let a30 = abs(cpa[30])
let aq = abs(qpa)
echo "pacc_c0_ff_um2 = $&a0"
echo "pacc_c12_ff_um2 = $&a12"
echo "pacc_c30_ff_um2 = $&a30"
echo "pacc_cavg_ff_um2 = $&aq"
let a0 = abs(cpi[0])
let a12 = abs(cpi[12])
let a30 = abs(cpi[30])
let aq = abs(qpi)
echo "pinv_c0_ff_um2 = $&a0"
echo "pinv_c12_ff_um2 = $&a12"
echo "pinv_c30_ff_um2 = $&a30"
echo "pinv_cavg_ff_um2 = $&aq"
let qbk = (mean(cbk) * nv - (cbk[0] + cbk[30]) / 2) * 0.1 / 3
let a0 = cbk[0]
let a12 = cbk[12]
let a30 = cbk[30]
echo "block_c0_pf = $&a0"
echo "block_c12_pf = $&a12"
echo "block_c30_pf = $&a30"
echo "block_cavg_pf = $&qbk"
* the whole curve, for the record
echo "v_v ninv pacc pinv (fF/um2)"
let k = 0
while k < nv
  let vv = k * 0.1
  let x1 = abs(cni[k])
  let x2 = abs(cpa[k])
  let x3 = abs(cpi[k])
  echo "cv $&vv $&x1 $&x2 $&x3"
  let k = k + 1
end
* series resistance on the RF card at 1.5 GHz, ohm um2 of gate (gate areas 100, 150, 200 um2)
ac lin 1 1.5e9 1.5e9
let r1 = -real(1 / i(VR1)) * 100
let r2 = -real(1 / i(VR2)) * 150
let r3 = -real(1 / i(VR3)) * 200
let r4 = -real(1 / i(VR4)) * 150
let c2 = -imag(i(VR2)) / (2*pi*1.5e9) * 1e15 / 150
echo "esr_qs_l15_12v_ohm_um2 = $&r4"
echo "esr_l10_12v_ohm_um2 = $&r1"
echo "esr_l15_12v_ohm_um2 = $&r2"
echo "esr_l20_12v_ohm_um2 = $&r3"
echo "ninv_rf_c15g_12v_ff_um2 = $&c2"
alter VR1 dc = 3.0
alter VR2 dc = 3.0
alter VR3 dc = 3.0
ac lin 1 1.5e9 1.5e9
let r1 = -real(1 / i(VR1)) * 100
let r2 = -real(1 / i(VR2)) * 150
let r3 = -real(1 / i(VR3)) * 200
echo "esr_l10_3v_ohm_um2 = $&r1"
echo "esr_l15_3v_ohm_um2 = $&r2"
echo "esr_l20_3v_ohm_um2 = $&r3"
.endc
.end
