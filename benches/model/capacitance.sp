* Summing-node capacitance of both integrators in phase 2, with the outputs held and the summing nodes driven

vdd VDD 0 {vdd}
vss VSS 0 0
vbench bench 0 1.2
ibias bench IBIAS 5u
rbias bench IBIAS 10meg
vcmsrc VCM 0 0.6
vrpsrc VREFP 0 0.85
vrnsrc VREFN 0 0.35
vinsrc VIN 0 0.6

* Static phase-2 controls with the DAC at +Vref
vhi hi 0 {vdd}
vlo lo 0 0

xbias IBIAS VCM vcmi vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 VDD VSS bias
xint1 VIN VIN VREFP VREFN VCM vcmi out1p out1n lo hi hi lo
+ lo hi lo hi lo hi lo hi hi lo lo hi lo hi
+ vbp1 vbpc1 vbnc1 vbn1 VDD VSS int1
.include ../../spice/int1.spice
xint2 VCM VCM VREFP VREFN VCM vcmi out2p out2n lo hi hi lo
+ lo hi hi lo hi lo lo hi lo hi
+ vbp2 vbpc2 vbnc2 vbn2 VDD VSS int2
.include ../../spice/int2.spice

* Outputs held at VCM and summing nodes at VCMI, driven differentially. The CMFB control nodes sit on their
* bias through 1 TH, which is open at the test frequency.
vo1p out1p VCM 0
vo1n out1n VCM 0
vo2p out2p VCM 0
vo2n out2n VCM 0
vs1p xint1.sump 0 dc 0.3 ac 0.5
vs1n xint1.sumn 0 dc 0.3 ac 0.5 180
vs2p xint2.sump 0 dc 0.3 ac 0.5
vs2n xint2.sumn 0 dc 0.3 ac 0.5 180
lcm1 vbn1 xint1.xota.cmc 1e12
lcm2 vbn2 xint2.xota.cmc 1e12

* One unit capacitor of each integrator
xunit1 unit1 0 cap_cmim w=12.86u l=12.86u
vunit1 unit1 0 dc 0 ac 1
xunit2 unit2 0 cap_cmim w=5.72u l=5.72u
vunit2 unit2 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let unit1_farad = mag(i(vunit1))/(2*pi*1e6)
let unit2_farad = mag(i(vunit2))/(2*pi*1e6)
let sum1_farad = -imag(i(vs1p))/(2*pi*1e6*0.5)
let sum2_farad = -imag(i(vs2p))/(2*pi*1e6*0.5)
print unit1_farad unit2_farad sum1_farad sum2_farad
.endc

.end
