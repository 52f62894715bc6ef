* pad: the bond pad as a bench fixture, 40 fF from the pad to the substrate (VSS). The kit's
* bondpad model (sg13g2_bondpad.lib) is an empty placeholder, so the pad's capacitance lives here.
.subckt pad A B
C1 A B 40f
.ends pad
