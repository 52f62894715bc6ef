* clamp_ioff: sg13_hv_nmos off-current per um of width at Vds = 1.32 V, Vgs = 0, ff, 105 C
* (design-review R9: the clamp's W_max comes from its 1.5 uA leakage budget at ff_105c).
* Drain current = channel leakage + drain junction leakage (the kit computes the junction areas
* from ng when as = 0). 100 um each, 10 um fingers as the clamp is drawn.
.lib @PDK@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.temp 105
.options method=gear reltol=1e-4

VD045 d045 0 1.32
VD050 d050 0 1.32
VD060 d060 0 1.32
VD080 d080 0 1.32
XM045 d045 0 0 0 sg13_hv_nmos w=100u l=0.45u ng=10
XM050 d050 0 0 0 sg13_hv_nmos w=100u l=0.50u ng=10
XM060 d060 0 0 0 sg13_hv_nmos w=100u l=0.60u ng=10
XM080 d080 0 0 0 sg13_hv_nmos w=100u l=0.80u ng=10

.control
op
let i045 = -i(VD045)/100*1e9
let i050 = -i(VD050)/100*1e9
let i060 = -i(VD060)/100*1e9
let i080 = -i(VD080)/100*1e9
let wmax045 = 1.5e-6/(i045*1e-9)*1e-3
let wmax050 = 1.5e-6/(i050*1e-9)*1e-3
let wmax060 = 1.5e-6/(i060*1e-9)*1e-3
let wmax080 = 1.5e-6/(i080*1e-9)*1e-3
echo "ioff_na_per_um_l045 = $&i045"
echo "ioff_na_per_um_l050 = $&i050"
echo "ioff_na_per_um_l060 = $&i060"
echo "ioff_na_per_um_l080 = $&i080"
echo "wmax_mm_l045 = $&wmax045"
echo "wmax_mm_l050 = $&wmax050"
echo "wmax_mm_l060 = $&wmax060"
echo "wmax_mm_l080 = $&wmax080"
.endc
.end
