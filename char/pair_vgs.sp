* pair_vgs: the CML pair device (sg13_lv_nmos) at the headroom corner, before sizing (design-review R1).
* Vgs against drain current density at ss, 0 C, Vds 0.4 V, for L 0.18, 0.24 and 0.30 um; each length
* with its source on the bulk and with the source 0.18 V above it (the tail node's level in the buffer).
* W = 10 um a device, so 15 uA/um is 150 uA. Figures: Vgs at 15 uA/um and gm/Id there.
.lib @PDK@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.temp 0
.options method=gear reltol=1e-4

VG g 0 0
VB b 0 0
* Source on the bulk: Vds 0.4 V.
VD1 d1 0 0.4
VD2 d2 0 0.4
VD3 d3 0 0.4
XM1 d1 g 0 b sg13_lv_nmos w=10u l=0.18u ng=1
XM2 d2 g 0 b sg13_lv_nmos w=10u l=0.24u ng=1
XM3 d3 g 0 b sg13_lv_nmos w=10u l=0.30u ng=1
* Source 0.18 V above the bulk (body effect as in the pair), Vds 0.4 V, Vgs = V(g) - 0.18.
VS s 0 0.18
VD4 d4 0 0.58
VD5 d5 0 0.58
VD6 d6 0 0.58
XM4 d4 g s b sg13_lv_nmos w=10u l=0.18u ng=1
XM5 d5 g s b sg13_lv_nmos w=10u l=0.24u ng=1
XM6 d6 g s b sg13_lv_nmos w=10u l=0.30u ng=1

.control
set num_threads=1
dc VG 0 1.4 1m
let vg = v(g)
let i1 = -i(VD1)
let i2 = -i(VD2)
let i3 = -i(VD3)
let i4 = -i(VD4)
let i5 = -i(VD5)
let i6 = -i(VD6)
let g1 = deriv(i1)/i1
let g2 = deriv(i2)/i2
let g3 = deriv(i3)/i3
let g4 = deriv(i4)/i4
let g5 = deriv(i5)/i5
let g6 = deriv(i6)/i6
meas dc va1 find vg when i1=150e-6
meas dc va2 find vg when i2=150e-6
meas dc va3 find vg when i3=150e-6
meas dc va4 find vg when i4=150e-6
meas dc va5 find vg when i5=150e-6
meas dc va6 find vg when i6=150e-6
meas dc gm1 find g1 when i1=150e-6
meas dc gm2 find g2 when i2=150e-6
meas dc gm3 find g3 when i3=150e-6
meas dc gm4 find g4 when i4=150e-6
meas dc gm5 find g5 when i5=150e-6
meas dc gm6 find g6 when i6=150e-6
* Also at 10 and 20 uA/um with the source raised, the pair's span of current density.
meas dc vb4 find vg when i4=100e-6
meas dc vc4 find vg when i4=200e-6
meas dc vb5 find vg when i5=100e-6
meas dc vc5 find vg when i5=200e-6
let vs4 = va4 - 0.18
let vs5 = va5 - 0.18
let vs6 = va6 - 0.18
let vsb4 = vb4 - 0.18
let vsc4 = vc4 - 0.18
let vsb5 = vb5 - 0.18
let vsc5 = vc5 - 0.18
echo "vgs_v_at_15ua_per_um_l018 = $&va1"
echo "vgs_v_at_15ua_per_um_l024 = $&va2"
echo "vgs_v_at_15ua_per_um_l030 = $&va3"
echo "gm_id_at_15ua_per_um_l018 = $&gm1"
echo "gm_id_at_15ua_per_um_l024 = $&gm2"
echo "gm_id_at_15ua_per_um_l030 = $&gm3"
echo "vgs_v_at_15ua_per_um_l018_vsb018 = $&vs4"
echo "vgs_v_at_15ua_per_um_l024_vsb018 = $&vs5"
echo "vgs_v_at_15ua_per_um_l030_vsb018 = $&vs6"
echo "gm_id_at_15ua_per_um_l018_vsb018 = $&gm4"
echo "gm_id_at_15ua_per_um_l024_vsb018 = $&gm5"
echo "gm_id_at_15ua_per_um_l030_vsb018 = $&gm6"
echo "vgs_v_at_10ua_per_um_l018_vsb018 = $&vsb4"
echo "vgs_v_at_20ua_per_um_l018_vsb018 = $&vsc4"
echo "vgs_v_at_10ua_per_um_l024_vsb018 = $&vsb5"
echo "vgs_v_at_20ua_per_um_l024_vsb018 = $&vsc5"
.endc
.end
