* bus: the VDD and VSS straps of the drawn macro (layout/genpadrx.py; the datasheet's floorplan section,
* doc/floorplan.md) between the supply pads, the two ladder cores, the rail clamp and the decoupling
* block, as resistances (design review C5). Each is the drawing's squares of TopMetal2 along the path,
* taken at the sheet's maximum, 14.5 mohm/sq (SG13G2 Process Specification, Sheet Resistance: RSTM2
* 7.5 / 11 / 14.5 mohm), at every corner. The straps are drawn as parallel stripes at most 28 um wide
* (the kit's slit rule); a strap's squares count the stripes' summed width. The 3 um bridges across the
* slits (at least every 45 um, the kit's TM2.bR) run across the strap and are not counted. Cells' own
* straps are inside their extraction (capacitance only) and are not here. The drawing, bottom up:
*   pads at 100 um pitch, VSS PAD_P PAD_N VDD, centres x = -150, -50, 50, 150 um;
*   the VSS strap behind the pads (stripes of 28 and 21 um, 49 um together), joined to the VSS pad,
*     which both cores sit on (their centres at x = -66.6 and 66.6 um; the midpoint at 0);
*   the VDD strap over the cores' tops (stripes of 19, 17.5 and 17.5 um, 54 um together), joined to
*     the VDD pad by a riser beside core N (70 um of stripes, 122 um tall, its centre at x = 152 um);
*   the rail clamp upside down on the VDD strap (its own VDD strap on it, across its 222 um), and its
*     VSS strap, at its top, back to the VSS strap by a sheet down the left side (107 um of stripes,
*     about 283 um from the VSS strap to the clamp), 112 um left of the midpoint;
*   the decoupling block on the clamp (its VSS strap on the clamp's), its VDD by a riser beside the
*     clamp (105 um of stripes, 124 um tall) from the VDD strap 115 um right of the midpoint, and by
*     TopMetal2 fingers over the block down onto its TopMetal1 VDD sheet.
* The squares:
*   RV1  VDD pad to core N: the riser 122/70 = 1.74, the strap 85.4/54 = 1.58            3.3 sq
*   RV2  core N to the midpoint, 66.6/54; RV3 the midpoint to core P, the same            1.23 sq
*   RVC  the midpoint to the clamp's VDD: across the strap into the clamp's strap          0.2 sq
*   RVD  the clamp's node to the decoupling block's VDD: the strap 115/54 = 2.13, its riser
*        124/105 = 1.18, to the fingers and across them about 0.65                          4.0 sq
*   RS1  VSS pad to core P: the pad's two tabs about 0.2, the strap 83.4/49 = 1.70         1.9 sq
*   RS2  core P to the midpoint, 66.6/49; RS3 the midpoint to core N, the same             1.36 sq
*   RSC  the midpoint to the clamp's and the block's VSS: the strap 112/49 = 2.29, the sheet
*        283/107 = 2.64                                                                     4.9 sq
* (The floorplan that came before the drawing gave 2.5, 1.25, 1.25, 1 sq for each supply's four; the
* drawn clamp and block sit above the VDD strap, so their VSS returns by the sheet.)
*   VDD VSS     the supply pads (the IP's pins)
*   VDDC VSSC   the clamp's node (also rx_term, cml_buffer, tail_mirror); VSSC is also the decoupling
*               block's VSS
*   VDDD        the decoupling block's VDD
*   VDDP VSSP   the P leg's ladder core;  VDDN VSSN  the N leg's
.subckt bus VDD VSS VDDC VSSC VDDP VSSP VDDN VSSN VDDD rsq=14.5m
* VDD strap: pad -> core N -> midpoint -> core P; the clamp and the decoupling block from the midpoint
RV1 VDD VDDN {3.3 * rsq}
RV2 VDDN VDDM {1.23 * rsq}
RV3 VDDM VDDP {1.23 * rsq}
RVC VDDM VDDC {0.2 * rsq}
RVD VDDC VDDD {4.0 * rsq}
* VSS strap: pad -> core P -> midpoint -> core N; the clamp's (and the block's) VSS from the midpoint
RS1 VSS VSSP {1.9 * rsq}
RS2 VSSP VSSM {1.36 * rsq}
RS3 VSSM VSSN {1.36 * rsq}
RSC VSSM VSSC {4.9 * rsq}
.ends bus
