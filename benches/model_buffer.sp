model_buffer: the real-number model's block run on the buffer alone (gain, poles and limit)
* Run by benches/model.py, the model's command bench, which puts the corner's header and the cells'
* netlist in front. cml_buffer and tail_mirror as the buffer bench has them (IREF 100 uA from VDD,
* 20 fF on each output), the inputs at VCM = 0.8 V plus and minus half of the differential drive VD:
* - .ac, VD 1 V: the differential transfer (model_buffer_ac.txt: frequency, real, imaginary);
* - .dc, VD from -0.8 to 0.8 V: the limit that the tail current sets on the output
*   (model_buffer_dc.txt: VD, differential output, output common mode).
VDD vdd 0 {vdd}
VSS vss 0 0
IREF vdd iref dc 100u
VCM cm 0 0.8
VD d 0 dc 0 ac 1
EP inp cm d 0 0.5
EN inn cm d 0 -0.5
XB inp inn outp outn tail vdd vss cml_buffer
XM iref tail vss tail_mirror
CLP outp vss 20f
CLN outn vss 20f
.nodeset v(iref)=0.85 v(tail)=0.3 v(outp)=0.92 v(outn)=0.92

.control
set noaskquit
ac dec 40 10meg 40g
wrdata model_buffer_ac.txt v(outp)-v(outn)
dc VD -0.8 0.8 0.005
wrdata model_buffer_dc.txt v(outp)-v(outn) (v(outp)+v(outn))/2
.endc
.end
