* OTA1 loop gain in both phase configurations, differential and common mode

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param supply=1.2
.include /work/main/build/xschem/ota1.spice
.include /work/main/build/xschem/bias.spice
.include /work/main/build/xschem/tgate.spice

* The loop is broken at each OTA input by a series voltage source and a shunt current source,
* one of them active per copy, and the two results are combined by the double-injection formula.
* The 1 kH chokes and the behavioural source only hold the DC point that the integrator charge
* and the switched-capacitor feedback hold in operation. They are open at the loop crossover, and
* the OTA gain is taken from the OTA's own input and output, so the chokes do not touch it.
.subckt loop vcm vcmi vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b vdd vss
+ phase=2 vac=0 iac=0 cmac=0 dead=0
xota inp inn outp outn vcm vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b vdd vss ota1

* loop break
vinjp inp sumn dc 0 ac {0.5*vac}
vinjn inn sump dc 0 ac {-0.5*vac}
iinjp vss inp dc 0 ac {0.5*iac}
iinjn vss inn dc 0 ac {-0.5*iac}
lgp inp vcmi 1k
lgn inn vcmi 1k

* integrating capacitors, Ci1 = 56 units each side
xcip sump outp cap_cmim w=12.86u l=12.86u m=56
xcin sumn outn cap_cmim w=12.86u l=12.86u m=56

.if (phase == 2)
* phase 2: Cs1 (8 units) from each summing node to the DAC level
xcsp sump vss cap_cmim w=12.86u l=12.86u m=8
xcsn sumn vss cap_cmim w=12.86u l=12.86u m=8
.else
* phase 1: Cx2 of integrator 2 (7 units) through its input switch
xswp outp topxp vdd vss vdd vss tgate
xswn outn topxn vdd vss vdd vss tgate
xcxp topxp vss cap_cmim w=5.72u l=5.72u m=7
xcxn topxn vss cap_cmim w=5.72u l=5.72u m=7
.endif

* wire loads
cwsp sump vss 40f
cwsn sumn vss 40f
cwop outp vss 100f
cwon outn vss 100f

* common-mode test current
icmp vss outp dc 0 ac {cmac}
icmn vss outn dc 0 ac {cmac}

* DC point of the common-mode feedback node
bcm cmx vss v = (v(outp)+v(outn))/2 - v(vcm) + v(vbn)
lcm cmx xota.cmc 1k
.if (dead == 1)
ckill xota.cmc vss 1
.endif
.ends

* supply, references and bias
vdd vdd 0 {supply}
vddb vdd vddb 0
ib vdd ibias 5u
rib vdd ibias 10meg
vcmsrc vcmsrc 0 0.6
rcm vcmsrc vcm 100
xbias ibias vcm vcmi vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vddb 0 bias

* copies in each phase: voltage injection, current injection, common-mode test current, and the
* same with the common-mode loop killed. Common and differential tests are kept apart to avoid
* cancellation error in the differential result.
vdd1 vdd vdd1 0
vdd2 vdd vdd2 0
x1v vcm vcmi vbp1 vbpc1 vbnc1 vbn1 vdd 0 0 vdd vdd1 0 loop phase=1 vac=1
x1c vcm vcmi vbp1 vbpc1 vbnc1 vbn1 vdd 0 0 vdd vdd 0 loop phase=1 cmac=1
x1i vcm vcmi vbp1 vbpc1 vbnc1 vbn1 vdd 0 0 vdd vdd 0 loop phase=1 iac=1
x1d vcm vcmi vbp1 vbpc1 vbnc1 vbn1 vdd 0 0 vdd vdd 0 loop phase=1 cmac=1 dead=1
x2v vcm vcmi vbp1 vbpc1 vbnc1 vbn1 0 vdd vdd 0 vdd2 0 loop phase=2 vac=1
x2c vcm vcmi vbp1 vbpc1 vbnc1 vbn1 0 vdd vdd 0 vdd 0 loop phase=2 cmac=1
x2i vcm vcmi vbp1 vbpc1 vbnc1 vbn1 0 vdd vdd 0 vdd 0 loop phase=2 iac=1
x2d vcm vcmi vbp1 vbpc1 vbnc1 vbn1 0 vdd vdd 0 vdd 0 loop phase=2 cmac=1 dead=1

.control
op
let idd_ota_ua = i(vdd2)*1e6
let idd_ota_ph1_ua = i(vdd1)*1e6
let out_cm_v = (v(x2v.outp)+v(x2v.outn))/2
let cmc_offset_mv = (v(x2v.xota.cmc)-v(vbn1))*1e3
let tail_vsd = v(vdd)-v(x2v.xota.tail)
let fold_v = v(x2v.xota.folda)
let src_vsd = v(vdd)-v(x2v.xota.srca)
echo "idd_ota_ua = $&idd_ota_ua"
echo "idd_ota_ph1_ua = $&idd_ota_ph1_ua"
echo "out_cm_v = $&out_cm_v"
echo "cmc_offset_mv = $&cmc_offset_mv"
echo "tail_vsd = $&tail_vsd"
echo "fold_v = $&fold_v"
echo "src_vsd = $&src_vsd"
print v(vbp1) v(vbpc1) v(vbnc1) v(vbn1) v(xbias.psrc1a) v(xbias.psrc1b) v(xbias.nsrc1b) v(xbias.refm) v(xbias.refg) v(ibias) v(x2v.xota.boosta) v(x2v.xota.srca)
print v(vbp2) v(vbpc2) v(vbnc2) v(vbn2) v(xbias.nsrc2b)
show n.x2v.xota.xmpt.nsg13_lv_pmos n.x2v.xota.xmpi1.nsg13_lv_pmos n.x2v.xota.xmns1.nsg13_lv_nmos : vds vdss gm gds ids
show n.x2v.xota.xmnc1.nsg13_lv_nmos n.x2v.xota.xmpc1.nsg13_lv_pmos n.x2v.xota.xmps1.nsg13_lv_pmos : vds vdss gm gds ids

ac dec 20 1 1e9

* differential loop gain by double injection
let a0 = (v(x2v.outp)-v(x2v.outn))/(v(x2v.inp)-v(x2v.inn))
let tv1 = (v(x1v.sump)-v(x1v.sumn))/(v(x1v.inp)-v(x1v.inn))
let tv2 = (v(x2v.sump)-v(x2v.sumn))/(v(x2v.inp)-v(x2v.inn))
let ir1 = i(v.x1i.vinjp)-i(v.x1i.vinjn)
let ir2 = i(v.x2i.vinjp)-i(v.x2i.vinjn)
let ti1 = ir1/(1-ir1)
let ti2 = ir2/(1-ir2)
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let t2 = (tv2*ti2-1)/(tv2+ti2+2)

* common-mode loop gain from the output impedance with the loop alive and killed
let tc1 = (v(x1d.outp)+v(x1d.outn))/(v(x1c.outp)+v(x1c.outn)) - 1
let tc2 = (v(x2d.outp)+v(x2d.outn))/(v(x2c.outp)+v(x2c.outn)) - 1

let a0db = db(a0)
let t1db = db(t1)
let t2db = db(t2)
let tc1db = db(tc1)
let tc2db = db(tc2)
let t1ph = 180/pi*ph(t1)
let t2ph = 180/pi*ph(t2)
let tc1ph = 180/pi*ph(tc1)
let tc2ph = 180/pi*ph(tc2)
meas ac gain_db find a0db at=10
meas ac ugf1_hz when t1db=0 fall=last
meas ac ugf2_hz when t2db=0 fall=last
meas ac phase1 find t1ph when t1db=0 fall=last
meas ac phase2 find t2ph when t2db=0 fall=last
meas ac cm_ugf1_hz when tc1db=0 fall=last
meas ac cm_ugf2_hz when tc2db=0 fall=last
meas ac cmphase1 find tc1ph when tc1db=0 fall=last
meas ac cmphase2 find tc2ph when tc2db=0 fall=last
* a crossing phase below -180 degrees wraps, so it is brought back as a negative margin
let pm1_deg = 180 + phase1 - 360*(phase1 gt 0)
let pm2_deg = 180 + phase2 - 360*(phase2 gt 0)
let cm_pm1_deg = 180 + cmphase1 - 360*(cmphase1 gt 0)
let cm_pm2_deg = 180 + cmphase2 - 360*(cmphase2 gt 0)
echo "gain_db = $&gain_db"
echo "ugf1_hz = $&ugf1_hz"
echo "ugf2_hz = $&ugf2_hz"
echo "pm1_deg = $&pm1_deg"
echo "pm2_deg = $&pm2_deg"
echo "cm_ugf1_hz = $&cm_ugf1_hz"
echo "cm_ugf2_hz = $&cm_ugf2_hz"
echo "cm_pm1_deg = $&cm_pm1_deg"
echo "cm_pm2_deg = $&cm_pm2_deg"
.endc
.end
