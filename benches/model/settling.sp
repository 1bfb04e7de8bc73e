* Settling of both integrators: phase 2 stretched to 1.5 us, so each step is read at the normal phase length and settled

.param tclk=976.5625n
.param stretch=1.5u
.param cycle={tclk/2+stretch}

vdd VDD 0 {vdd}
vss VSS 0 0
vbench bench 0 1.2
ibias bench IBIAS 5u
rbias bench IBIAS 10meg
cpad IBIAS 0 2p
vcmsrc cm_s 0 0.6
rcm cm_s VCM 50
vrpsrc rp_s 0 0.85
rrp rp_s VREFP 50
vrnsrc rn_s 0 0.35
rrn rn_s VREFN 50

* Clock with 1 ns edges through 50 ohm: low for the stretched phase 2, high for a normal phase 1
vclksrc clk_s 0 pulse(0 {vdd} {stretch} 1n 1n {tclk/2-1n} {cycle})
rclk clk_s CLK 50

* 0.75 FS differential through 1 kohm per pin
vinpsrc inp_s 0 0.7875
vinnsrc inn_s 0 0.4125
rinp inp_s VINP 1k
rinn inn_s VINN 1k

* Reset for two cycles, released in phase 2; the decisions of the next two cycles are 1 and 0, the second
* changing 5 ns after CLK rises as the comparator's does
.param release={stretch+tclk/2+cycle+20n}
vrstsrc rst_s 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
rrst rst_s RST 1k
.param down={stretch+3*cycle+5n}
vdsrc d_s 0 pwl(0 {vdd} {down} {vdd} {down+1n} 0)
rd d_s d 1k
rte TE VSS 1k
rtp TP VSS 1k

* The core as eucans_core wires it, with the decision from the bench
xbias IBIAS VCM vcmi vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 VDD VSS bias
xclk CLK ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db VDD VSS clkgen
xdec ph1 ph2 ph1d ph2d d TE TP RST sin sinb scm scmb stp stpb stn stnb
+ sdp sdpb sdn sdnb rsti rstib rstc VDD VSS swdec
xint1 VINP VINN VREFP VREFN VCM vcmi x1p x1n ph1 ph1b ph2 ph2b
+ sin sinb scm scmb stp stpb stn stnb sdp sdpb sdn sdnb rsti rstib
+ vbp1 vbpc1 vbnc1 vbn1 VDD VSS int1
.include ../../spice/int1.spice
xint2 x1p x1n VREFP VREFN VCM vcmi x2p x2n ph1 ph1b ph2 ph2b
+ ph1d ph1db ph2d ph2db sdp sdpb sdn sdnb rsti rstib
+ vbp2 vbpc2 vbnc2 vbn2 VDD VSS int2
.include ../../spice/int2.spice

* The comparator loads integrator 2, and its own decisions go to a load of their own
xcmp x2p x2n ph1 rstc dq dqb VDD VSS comparator
cdq dq VSS 20f
cdqb dqb VSS 20f

* Estimated wire loads, as in the core
cwd d VSS 20f
cwph1 ph1 VSS 60f
cwph2 ph2 VSS 60f

.control
save v(clk) v(rst) v(ph1) v(ph2) v(x1p) v(x1n) v(x2p) v(x2n)
tran 1n 9.49u 0 10n
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(clk) v(rst) v(ph1) v(ph2) v(x1p) v(x1n) v(x2p) v(x2n)
.endc

.end
