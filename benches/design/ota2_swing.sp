* OTA2 DC gain against differential output level

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param supply=1.2
.include /work/main/build/xschem/ota2.spice
.include /work/main/build/xschem/bias.spice

vdd vdd 0 {supply}
ib vdd ibias 5u
rib vdd ibias 10meg
vcmsrc vcmsrc 0 0.6
rcm vcmsrc vcm 100
xbias ibias vcm vcmi vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vdd 0 bias

* Each output drives the opposite input through a level shift, so the DC loop holds the
* inputs near VCMI and the outputs at VCM +- vd/2. The behavioural source holds the DC point
* of the common-mode feedback node, as the switched-capacitor loop does in operation.
xota inp inn outp outn vcm vbp2 vbpc2 vbnc2 vbn2 vdd 0 0 vdd vdd 0 ota2
vd vd 0 0
bshp outp inn v = 0.3 + v(vd)/2
bshn outn inp v = 0.3 - v(vd)/2
bcm cmx 0 v = (v(outp)+v(outn))/2 - v(vcm) + v(vbn2)
rcm cmx xota.cmc 1

.control
dc vd -0.6 0.6 0.01
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
let gain = deriv(vod)/deriv(vid)
let gain_db = db(gain)
meas dc gain0_db find gain_db at=0
meas dc gain_p30_db find gain_db at=0.3
meas dc gain_m30_db find gain_db at=-0.3
meas dc gain_p40_db find gain_db at=0.4
meas dc gain_m40_db find gain_db at=-0.4
meas dc span_hi when gain_db=60 fall=last
meas dc span_lo when gain_db=60 rise=1
echo "gain0_db = $&gain0_db"
echo "gain_p30_db = $&gain_p30_db"
echo "gain_m30_db = $&gain_m30_db"
echo "gain_p40_db = $&gain_p40_db"
echo "gain_m40_db = $&gain_m40_db"
echo "vod_60db_high_v = $&span_hi"
echo "vod_60db_low_v = $&span_lo"
.endc
.end
