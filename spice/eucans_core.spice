* EUCANS core: bias, clock phases, both integrators, comparator and DOUT buffer

.include int1.spice
.include int2.spice

.subckt eucans_core VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK RST TE TP DOUT

* Bias and VCMI
xbias IBIAS VCM vcmi vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 VDD VSS bias

* Clock phases and switch controls
xclk CLK ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db VDD VSS clkgen
xdec ph1 ph2 ph1d ph2d d TE TP RST sin sinb scm scmb stp stpb stn stnb
+ sdp sdpb sdn sdnb rsti rstib rstc VDD VSS swdec

* Integrators
xint1 VINP VINN VREFP VREFN VCM vcmi x1p x1n ph1 ph1b ph2 ph2b
+ sin sinb scm scmb stp stpb stn stnb sdp sdpb sdn sdnb rsti rstib
+ vbp1 vbpc1 vbnc1 vbn1 VDD VSS int1
xint2 x1p x1n VREFP VREFN VCM vcmi x2p x2n ph1 ph1b ph2 ph2b
+ ph1d ph1db ph2d ph2db sdp sdpb sdn sdnb rsti rstib
+ vbp2 vbpc2 vbnc2 vbn2 VDD VSS int2

* Quantiser, decides on the rising edge of ph1
xcmp x2p x2n ph1 rstc d db VDD VSS comparator

* DOUT buffer
xbn1 dbuf d VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp1 dbuf d VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn2 DOUT dbuf VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=0.76p ad=0.76p ps=5.52u pd=5.52u
xbp2 DOUT dbuf VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1 as=1.52p ad=1.52p ps=9.52u pd=9.52u

* Estimated wire loads of the long control nets
cwd d VSS 20f
cwph1 ph1 VSS 60f
cwph2 ph2 VSS 60f

.ends eucans_core
