* clamp_ion: sg13_hv_nmos on-current per um of width at Vgs = Vds = 2.5 V, ss, 105 C
* (design-review R9: the clamp's W_min comes from 1.33 A at 2.5 V at ss_105c).
* Each L is its own 100 um device (10 fingers of 10 um, as the clamp is drawn), with its own
* drain source so that each current is read alone. Self-heating is not modelled by PSP here.
.lib @PDK@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp 105
.options method=gear reltol=1e-4

VG g 0 2.5
VD045 d045 0 2.5
VD050 d050 0 2.5
VD060 d060 0 2.5
VD080 d080 0 2.5
* 100 um each, 10 um fingers: per-um figures below divide by 100
XM045 d045 g 0 0 sg13_hv_nmos w=100u l=0.45u ng=10
XM050 d050 g 0 0 sg13_hv_nmos w=100u l=0.50u ng=10
XM060 d060 g 0 0 sg13_hv_nmos w=100u l=0.60u ng=10
XM080 d080 g 0 0 sg13_hv_nmos w=100u l=0.80u ng=10

.control
op
let i045 = -i(VD045)/100*1e3
let i050 = -i(VD050)/100*1e3
let i060 = -i(VD060)/100*1e3
let i080 = -i(VD080)/100*1e3
let wmin045 = 1.33/(i045*1e-3)*1e-3
let wmin050 = 1.33/(i050*1e-3)*1e-3
let wmin060 = 1.33/(i060*1e-3)*1e-3
let wmin080 = 1.33/(i080*1e-3)*1e-3
echo "ion_ma_per_um_l045 = $&i045"
echo "ion_ma_per_um_l050 = $&i050"
echo "ion_ma_per_um_l060 = $&i060"
echo "ion_ma_per_um_l080 = $&i080"
echo "wmin_mm_l045 = $&wmin045"
echo "wmin_mm_l050 = $&wmin050"
echo "wmin_mm_l060 = $&wmin060"
echo "wmin_mm_l080 = $&wmin080"
.endc
.end
