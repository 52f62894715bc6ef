* junction_iv: forward I-V of one hv NMOS drain junction (N+/p-well) and one hv PMOS drain junction
* (P+/n-well), 100 um each, written as in the ladder core (20 fingers of 5 um, minimum L, gate tied
* to source and bulk), tt 27 C, forced from 0 to 1.6 A (design-review R6).
* What it shows: above a few mA the kit's PSP card does not behave as a diode. JUNCAP2 is
* linearised above IMAX (2.0 mA N, 2.45 mA P, fixed per instance) and the card puts its body
* network in series with the drain junction (rjundo = 5000 ohm x L / W, rbulko = rwello =
* 0.002 ohm m x ng / W), so the drop at 100 mA is volts and at 1.33 A tens of volts, where the
* kit's ESD diodes (330 and 480 ohm um) would give about 5 to 7 V for 100 um. The MOS channel
* (gate tied to the far terminal) conducts in parallel at high drop. The *_ron_* figures add the
* project's Ron model (models/diode_ron.sp) in series, as the ladder has it.
.lib @PDK@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.options method=gear reltol=1e-4
.param ifwd=1m
* NMOS: gate = source = bulk = 0; IN pulls current out of the drain: the p-well to N+ junction conducts.
IN dn 0 dc 0
XN dn 0 0 0 sg13_hv_nmos w=100u l=0.45u ng=20
* PMOS: gate = source = bulk (n-well) = 0; IP pushes current into the drain: P+ to n-well conducts.
IP 0 dp dc 0
XP dp 0 0 0 sg13_hv_pmos w=100u l=0.40u ng=20
.control
set num_threads=1
* NMOS: sweep the pulled current; the forward drop is -v(dn)
dc IN 0 1.6 1m
let vfn = -v(dn)
meas dc vn1m find vfn at=1m
meas dc vn100m find vfn at=100m
meas dc vn133 find vfn at=1.33
meas dc vn150 find vfn at=1.5
* incremental resistance of the model between 1.33 A and 1.5 A, ohm for the 100 um device
let rn_hi = (vn150 - vn133) / 0.17
* the same drop with the project's Ron in series (330 ohm um over 100 um)
let vn133_ron = vn133 + 1.33 * 330 / 100
echo "vf_n_1ma_v = $&vn1m"
echo "vf_n_100ma_v = $&vn100m"
echo "vf_n_1p33a_v = $&vn133"
echo "rdiff_n_1p4a_ohm = $&rn_hi"
echo "vf_n_ron_1p33a_v = $&vn133_ron"
* PMOS: sweep the pushed current; the forward drop is v(dp)
dc IP 0 1.6 1m
let vfp = v(dp)
meas dc vp1m find vfp at=1m
meas dc vp100m find vfp at=100m
meas dc vp133 find vfp at=1.33
meas dc vp150 find vfp at=1.5
let rp_hi = (vp150 - vp133) / 0.17
let vp133_ron = vp133 + 1.33 * 480 / 100
echo "vf_p_1ma_v = $&vp1m"
echo "vf_p_100ma_v = $&vp100m"
echo "vf_p_1p33a_v = $&vp133"
echo "rdiff_p_1p4a_ohm = $&rp_hi"
echo "vf_p_ron_1p33a_v = $&vp133_ron"
.endc
.end
