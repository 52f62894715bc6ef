* inductor2: the kit's inductor2 PCell (a TopMetal2 octagonal spiral with a TopMetal1 underpass) as the
* macro's netlists name it, LA LB and SUB (the substrate under it) with the PCell's geometry: line
* width w, spacing s, inner diameter d, turns nr_r. The kit has no model for it, so this is one on paper
* (no EM run stands behind it; no openEMS or Palace is on this machine):
*   L: the modified Wheeler expression for an octagonal spiral (Mohan, del Mar Hershenson, Boyd and
*      Lee, "Simple Accurate Expressions for Planar Spiral Inductances", IEEE JSSC, 1999: K1 2.25,
*      K2 3.55), d_out = d + 2 nr_r w + 2 (nr_r - 1) s, as layout/inductors.py chooses the geometry;
*   R: in series, 2 pi 8 GHz L / 10, i.e. Q = 10 at 8 GHz, as the line segments' model
*      (models/line_segment.sp) and the sizing tool take it;
*   C: the spiral's own capacitance to the substrate, which Magic does not extract (the macro's
*      extraction leaves the inductors out): TopMetal2 over the substrate at Magic's own figures for
*      it (the kit's ihp-sg13g2-extract.tech: 3.233 aF/um2 of area, 31.175 aF/um of edge), over the
*      spiral's length nr_r x 8 tan(22.5 deg) d_avg (the octagon's perimeter at its mean diameter), half
*      at each lead. The underpass, the 30 um leads and the coupling between turns are left out.
*   lfeed: the inductance of the drawn wires that join the two leads to their ladder nodes, in series
*      (0 unless given; the macro's own netlist gives each instance its feeds' figure on paper, from
*      layout/genpadrx.py): a capacitance-only extraction has no wire inductance. Its resistance and
*      the coupling between feeds are left out.
.subckt inductor2 LA LB SUB w=2u s=2.1u d=15.48u nr_r=1 lfeed=0
.param dout = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param davg = {(dout + d) / 2}
.param rho = {(dout - d) / (dout + d)}
.param lw = {2.25 * 4e-7 * 3.14159265358979 * nr_r * nr_r * davg / (1 + 3.55 * rho)}
.param len = {nr_r * 8 * 0.41421356 * davg}
.param cs = {3.233e-6 * (w * 1e6) * (len * 1e6) * 1e-12 + 31.175e-6 * 2 * (len * 1e6) * 1e-12}
L1 LA M {lw + lfeed}
R1 M LB {2 * 3.14159265358979 * 8e9 * lw / 10}
CA LA SUB {cs / 2}
CB LB SUB {cs / 2}
.ends inductor2
