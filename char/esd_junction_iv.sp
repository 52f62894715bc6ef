esd_junction_iv: forward drop of the ladder's high-current section model at 1 mA, 100 mA and 1.33 A
* The model that the HBM bench uses for each section (models/esd_junction.sp for the forward law from
* the kit's ESD diode data, models/diode_ron.sp for the 330 / 480 ohm um on-resistance), for 100 um
* of NMOS and of PMOS junction edge, at tt 27 C; beside char/junction_iv.sp (the bare MOS cards).
.temp 27
.include @ROOT@/models/esd_junction.sp
.include @ROOT@/models/diode_ron.sp
* N+/p-well: current from VSS (0) out of the pad node NA, which is pulled negative
IN NA 0 dc 0
XRN NA KN diode_ron rn=3.3 rp=4.8
XJN KN 0 esd_dn w=100u
* P+/n-well: current into the pad node PA, into VDD (0)
IP 0 PA dc 0
XRP PA AP diode_ron rn=3.3 rp=4.8
XJP AP 0 esd_dp w=100u
.control
set num_threads=1
dc IN 1m 1.4 1m
let vn = -v(na)
meas dc vn1m find vn at=1m
meas dc vn100m find vn at=0.1
meas dc vn133 find vn at=1.33
echo "n_vf_1ma_v = $&vn1m"
echo "n_vf_100ma_v = $&vn100m"
echo "n_vf_1p33a_v = $&vn133"
dc IP 1m 1.4 1m
let vp = v(pa)
meas dc vp1m find vp at=1m
meas dc vp100m find vp at=0.1
meas dc vp133 find vp at=1.33
echo "p_vf_1ma_v = $&vp1m"
echo "p_vf_100ma_v = $&vp100m"
echo "p_vf_1p33a_v = $&vp133"
.endc
.end
