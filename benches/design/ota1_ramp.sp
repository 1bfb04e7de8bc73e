* OTA1 in integrator 1 from a supply ramp: output common mode and step settling

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param supply=1.2 period=976.5625n gap=5n edge=1n
.include /work/main/build/xschem/ota1.spice
.include /work/main/build/xschem/bias.spice
.include /work/main/build/xschem/tgate.spice
.option method=gear reltol=1e-4

* supply ramp from zero over 10 us, bench references
vdd vdd 0 pwl(0 0 10u {supply})
vdda vdd vdda 0
ib vdd ibias 5u
rib vdd ibias 10meg
vcmsrc vcmsrc 0 0.6
rcm vcmsrc vcm 100
xbias ibias vcm vcmi vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vdd 0 bias

* non-overlapping phases and reset, scaled to the supply as the ramp rises
vc1 c1 0 pulse(0 1 0 {edge} {edge} {period/2-gap-edge} {period})
vc2 c2 0 pulse(0 1 {period/2} {edge} {edge} {period/2-gap-edge} {period})
vrs crst 0 pwl(0 1 12u 1 12.001u 0)
bph1 ph1s 0 v = v(vdd)*v(c1)
bph1b ph1bs 0 v = v(vdd)*(1-v(c1))
bph2 ph2s 0 v = v(vdd)*v(c2)
bph2b ph2bs 0 v = v(vdd)*(1-v(c2))
brst rsts 0 v = v(vdd)*v(crst)
brstb rstbs 0 v = v(vdd)*(1-v(crst))
rph1 ph1s ph1 200
rph1b ph1bs ph1b 200
rph2 ph2s ph2 200
rph2b ph2bs ph2b 200
rrst rsts rst 200
rrstb rstbs rstb 200

* differential input of +-0.1 V, sign flipped every cycle so the output steps up and down
vin vind 0 pulse(-0.1 0.1 0 {edge} {edge} {period-edge} {2*period})
bvinp vinp 0 v = 0.6 + v(vind)/2
bvinn vinn 0 v = 0.6 - v(vind)/2

* integrator around the OTA
xota sumn sump outp outn vcm vbp1 vbpc1 vbnc1 vbn1 ph1 ph1b ph2 ph2b vdda 0 ota1
* Ci1 = 56 and Cs1 = 8 units each side
xcip sump outp cap_cmim w=12.86u l=12.86u m=56
xcin sumn outn cap_cmim w=12.86u l=12.86u m=56
xcsp topp botp cap_cmim w=12.86u l=12.86u m=8
xcsn topn botn cap_cmim w=12.86u l=12.86u m=8

* top-plate switches
xstvp1 topp vcmi ph1 ph1b vdd 0 tgate
xstvp2 topp vcmi ph1 ph1b vdd 0 tgate
xstvp3 topp vcmi ph1 ph1b vdd 0 tgate
xstvp4 topp vcmi ph1 ph1b vdd 0 tgate
xstsp1 topp sump ph2 ph2b vdd 0 tgate
xstsp2 topp sump ph2 ph2b vdd 0 tgate
xstsp3 topp sump ph2 ph2b vdd 0 tgate
xstsp4 topp sump ph2 ph2b vdd 0 tgate
xstvn1 topn vcmi ph1 ph1b vdd 0 tgate
xstvn2 topn vcmi ph1 ph1b vdd 0 tgate
xstvn3 topn vcmi ph1 ph1b vdd 0 tgate
xstvn4 topn vcmi ph1 ph1b vdd 0 tgate
xstsn1 topn sumn ph2 ph2b vdd 0 tgate
xstsn2 topn sumn ph2 ph2b vdd 0 tgate
xstsn3 topn sumn ph2 ph2b vdd 0 tgate
xstsn4 topn sumn ph2 ph2b vdd 0 tgate

* bottom-plate switches
xsbip1 botp vinp ph1 ph1b vdd 0 tgate
xsbip2 botp vinp ph1 ph1b vdd 0 tgate
xsbcp1 botp vcm ph2 ph2b vdd 0 tgate
xsbcp2 botp vcm ph2 ph2b vdd 0 tgate
xsbin1 botn vinn ph1 ph1b vdd 0 tgate
xsbin2 botn vinn ph1 ph1b vdd 0 tgate
xsbcn1 botn vcm ph2 ph2b vdd 0 tgate
xsbcn2 botn vcm ph2 ph2b vdd 0 tgate

* reset: outputs shorted, summing nodes held at VCMI
xrso outp outn rst rstb vdd 0 tgate
xrsp sump vcmi rst rstb vdd 0 tgate
xrsn sumn vcmi rst rstb vdd 0 tgate

* next stage: Cx2 of integrator 2 samples the output in phase 1
xsxp outp topxp ph1 ph1b vdd 0 tgate
xsxn outn topxn ph1 ph1b vdd 0 tgate
xsxvp topxp vcm ph2 ph2b vdd 0 tgate
xsxvn topxn vcm ph2 ph2b vdd 0 tgate
xcxp topxp 0 cap_cmim w=5.72u l=5.72u m=7
xcxn topxn 0 cap_cmim w=5.72u l=5.72u m=7

* wire loads
cwsp sump 0 40f
cwsn sumn 0 40f
cwtp topp 0 30f
cwtn topn 0 30f
cwop outp 0 100f
cwon outn 0 100f

.control
save v(outp) v(outn) v(sump) v(sumn) v(vdd) i(vdda)
tran 2n 30u 0 10n
let outcm = (v(outp)+v(outn))/2
let outdiff = v(outp)-v(outn)
let incm = (v(sump)+v(sumn))/2
meas tran cm26 find outcm at=26u
meas tran incm26 find incm at=26u
let cm_error_mv = (cm26 - 0.6)*1e3
let in_cm_v = incm26
* the last phase 2 before 26 us ends at 25.390625 us - gap
meas tran d_end find outdiff at=25.38u
meas tran d_mid find outdiff at=25.14u
meas tran d_start find outdiff at=24.90u
let step_mv = (d_end - d_start)*1e3
let settle_error_uv = (d_end - d_mid)*1e6
meas tran cm_max max outcm from=12u to=30u
meas tran cm_min min outcm from=12u to=30u
meas tran idd_avg avg i(vdda) from=20u to=30u
let idd_ota_ua = idd_avg*1e6
let cm_ripple_mv = (cm_max - cm_min)*1e3
echo "cm_error_mv = $&cm_error_mv"
echo "in_cm_v = $&in_cm_v"
echo "step_mv = $&step_mv"
echo "settle_error_uv = $&settle_error_uv"
echo "cm_ripple_mv = $&cm_ripple_mv"
echo "idd_ota_ua = $&idd_ota_ua"
wrdata /tmp/h2/ota1_ramp_tt.txt outcm outdiff incm
.endc
.end
