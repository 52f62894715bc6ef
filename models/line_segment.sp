* line_segment: one segment of the ladder's artificial line, a lumped inductor with its loss.
* The inductor is drawn outside the ladder core (and not extracted), so it stays a model: L with a
* series R = 2 pi 8 GHz L / 10, i.e. Q = 10 at 8 GHz. l comes from models/ladder_values.sp.
.subckt line_segment A B l=300p
L1 A M {l}
R1 M B {2*3.14159265358979*8e9*l/10}
.ends line_segment
