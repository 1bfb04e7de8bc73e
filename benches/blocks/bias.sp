* Bias network: levels, supply current and VCMI, with both OTAs as loads

vdd vdd 0 {vdd}
vddb vdd vddb 0
ib vdd ibias 5u
rib vdd ibias 10meg
vcmsrc vcmsrc 0 0.6
vcmm vcmsrc vcm 0
xbias ibias vcm vcmi vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vddb 0 bias

* both OTAs held in phase 1 with their CMFB nodes tied to their bias, inputs at VCMI
xota1 vcmi vcmi out1p out1n vcm vbp1 vbpc1 vbnc1 vbn1 vdd 0 0 vdd vdd vdd 0 ota1
xota2 vcmi vcmi out2p out2n vcm vbp2 vbpc2 vbnc2 vbn2 vdd 0 0 vdd vdd vdd 0 ota2

* outputs held at VCM through 10 kohm, as the reset switches do
rop1 out1p vcm 10k
ron1 out1n vcm 10k
rop2 out2p vcm 10k
ron2 out2n vcm 10k

.control
op
let idd_bias_ua = i(vddb) * 1e6
let ivcm_ua = i(vcmm) * 1e6
let vcmi_v = v(vcmi)
let vcmi_error_mv = (v(vcmi) - 0.3) * 1e3
let out1_cm_error_mv = ((v(out1p) + v(out1n)) / 2 - v(vcm)) * 1e3
let out2_cm_error_mv = ((v(out2p) + v(out2n)) / 2 - v(vcm)) * 1e3
echo "idd_bias_ua = $&idd_bias_ua"
echo "ivcm_ua = $&ivcm_ua"
echo "vcmi_v = $&vcmi_v"
echo "vcmi_error_mv = $&vcmi_error_mv"
echo "out1_cm_error_mv = $&out1_cm_error_mv"
echo "out2_cm_error_mv = $&out2_cm_error_mv"
foreach node vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 ibias
  let level = v($node)
  echo "{$node}_v = $&level"
end
.endc

.end
