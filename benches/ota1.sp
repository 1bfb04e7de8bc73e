* OTA1 DC gain in integrator 1, held in phase 2 with the DAC at +Vref

vdd VDD 0 {vdd}
vss VSS 0 0
vbench bench 0 1.2
ibias bench IBIAS 5u
rbias bench IBIAS 10meg
vcmsrc VCM 0 0.6
vrpsrc VREFP 0 0.85
vrnsrc VREFN 0 0.35
vinsrc VIN 0 0.6

* Static phase-2 controls
vhi hi 0 {vdd}
vlo lo 0 0

xbias IBIAS VCM vcmi vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 VDD VSS bias
xint1 VIN VIN VREFP VREFN VCM vcmi outp outn lo hi hi lo
+ lo hi lo hi lo hi lo hi hi lo lo hi lo hi
+ vbp1 vbpc1 vbnc1 vbn1 VDD VSS int1
.include ../spice/int1.spice

* DC-only paths to the summing nodes and the CMFB control node, which only capacitors reach in a static phase.
* The summing nodes follow VCMI plus half the output difference, offset by the swept dm, so the output
* difference sweeps while the OTA sees its own input error. The CMFB node sits as far from vbn1 as the output
* common mode sits from VCM, as the switched capacitors leave it.
vdm dm 0 0
esp fsp 0 vol='v(vcmi)+0.5*(v(outp)-v(outn))+0.5*v(dm)'
esn fsn 0 vol='v(vcmi)-0.5*(v(outp)-v(outn))-0.5*v(dm)'
lsp fsp xint1.sump 1e12
lsn fsn xint1.sumn 1e12
ecm fcm 0 vol='v(vbn1)+0.5*(v(outp)+v(outn))-v(VCM)'
lcm fcm xint1.xota.cmc 1e12

.options reltol=1e-6 vntol=1e-9
.dc vdm -0.12 0.12 0.02

* Gain over +-0.1 V of output difference, the settled range of integrator 1
.meas dc out_low find par('v(outp)-v(outn)') at=-0.1
.meas dc out_high find par('v(outp)-v(outn)') at=0.1
.meas dc in_low find par('v(xint1.sumn)-v(xint1.sump)') at=-0.1
.meas dc in_high find par('v(xint1.sumn)-v(xint1.sump)') at=0.1
.meas dc gain_db param='20*log10(abs((out_high-out_low)/(in_high-in_low)))'
.meas dc out_cm find par('0.5*(v(outp)+v(outn))') at=0

.end
