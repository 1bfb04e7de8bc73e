* Bias network: levels, supply current and VCMI at one corner

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param supply=1.2
.include /work/main/build/xschem/bias.spice
.include /work/main/build/xschem/ota1.spice
.include /work/main/build/xschem/ota2.spice

vdd vdd 0 {supply}
vddb vdd vddb 0
ib vdd ibias 5u
rib vdd ibias 10meg
vcmsrc vcmsrc 0 0.6
vcmm vcmsrc vcm 0
xbias ibias vcm vcmi vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vddb 0 bias

* both OTAs as loads, clocks held in phase 1, inputs at VCMI
xota1 vcmi vcmi out1p out1n vcm vbp1 vbpc1 vbnc1 vbn1 vdd 0 0 vdd vdd 0 ota1
xota2 vcmi vcmi out2p out2n vcm vbp2 vbpc2 vbnc2 vbn2 vdd 0 0 vdd vdd 0 ota2

* DC point of each common-mode feedback node (a fixture, see the OTA benches)
bcm1 cmx1 0 v = (v(out1p)+v(out1n))/2 - v(vcm) + v(vbn1)
lcm1 cmx1 xota1.cmc 1k
bcm2 cmx2 0 v = (v(out2p)+v(out2n))/2 - v(vcm) + v(vbn2)
lcm2 cmx2 xota2.cmc 1k

.control
op
let idd_bias_ua = i(vddb)*1e6
let ivcm_ua = i(vcmm)*1e6
let vcmi_v = v(vcmi)
let ibias_pin_v = v(ibias)
let vbp1_v = v(vbp1)
let vbpc1_v = v(vbpc1)
let vbnc1_v = v(vbnc1)
let vbn1_v = v(vbn1)
let vbp2_v = v(vbp2)
let vbpc2_v = v(vbpc2)
let vbnc2_v = v(vbnc2)
let vbn2_v = v(vbn2)
let out1_cm_v = (v(out1p)+v(out1n))/2
let out2_cm_v = (v(out2p)+v(out2n))/2
let i_ota1_tail_ua = @n.xota1.xmpt.nsg13_lv_pmos[ids]*1e6
let i_ota2_tail_ua = @n.xota2.xmpt.nsg13_lv_pmos[ids]*1e6
let i_ota1_src_ua = @n.xota1.xmps1.nsg13_lv_pmos[ids]*1e6
let i_ota2_src_ua = @n.xota2.xmps1.nsg13_lv_pmos[ids]*1e6
echo "idd_bias_ua = $&idd_bias_ua"
echo "ivcm_ua = $&ivcm_ua"
echo "vcmi_v = $&vcmi_v"
echo "ibias_pin_v = $&ibias_pin_v"
echo "vbp1_v = $&vbp1_v"
echo "vbpc1_v = $&vbpc1_v"
echo "vbnc1_v = $&vbnc1_v"
echo "vbn1_v = $&vbn1_v"
echo "vbp2_v = $&vbp2_v"
echo "vbpc2_v = $&vbpc2_v"
echo "vbnc2_v = $&vbnc2_v"
echo "vbn2_v = $&vbn2_v"
echo "out1_cm_v = $&out1_cm_v"
echo "out2_cm_v = $&out2_cm_v"
echo "i_ota1_tail_ua = $&i_ota1_tail_ua"
echo "i_ota1_src_ua = $&i_ota1_src_ua"
echo "i_ota2_tail_ua = $&i_ota2_tail_ua"
echo "i_ota2_src_ua = $&i_ota2_src_ua"
show n.xbias.xmps1a.nsg13_lv_pmos n.xbias.xmpc1a.nsg13_lv_pmos n.xbias.xmnc1a.nsg13_lv_nmos n.xbias.xmns1a.nsg13_lv_nmos : vds vdss ids
show n.xbias.xmps1b.nsg13_lv_pmos n.xbias.xmpc1b.nsg13_lv_pmos n.xbias.xmnc1b.nsg13_lv_nmos n.xbias.xmns1b.nsg13_lv_nmos : vds vdss ids
show n.xbias.xmnmc.nsg13_lv_nmos n.xbias.xmnms.nsg13_lv_nmos n.xbias.xmps2a.nsg13_lv_pmos n.xbias.xmpc2b.nsg13_lv_pmos n.xbias.xmnc2b.nsg13_lv_nmos : vds vdss ids
.endc
.end
