* OTA2 DC gain and clipping level in integrator 2, held in phase 2 with the DAC at +Vref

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
xint2 VCM VCM VREFP VREFN VCM vcmi outp outn lo hi hi lo
+ lo hi hi lo hi lo lo hi lo hi
+ vbp2 vbpc2 vbnc2 vbn2 VDD VSS int2
.include ../../spice/int2.spice

* DC paths to the summing nodes and the CMFB control node, as in the OTA1 deck: the output difference
* follows -dm times the sign while the OTA sees its own input error. Zero-volt sources join them, because
* through 1e12 H inductors the extracted integrator 2's operating point at ss_cold fell to ngspice's
* transient fallback and the gain read 6 dB low.
vdm dm 0 0
vsign sign 0 1
esp fsp 0 vol='v(vcmi)+0.5*(v(outp)-v(outn))+0.5*v(dm)*v(sign)'
esn fsn 0 vol='v(vcmi)-0.5*(v(outp)-v(outn))-0.5*v(dm)*v(sign)'
vsp fsp xint2.sump 0
vsn fsn xint2.sumn 0
ecm fcm 0 vol='v(vbn2)+0.5*(v(outp)+v(outn))-v(VCM)'
vcmc fcm xint2.xota.cmc 0

.options reltol=1e-6 vntol=1e-9

* Gain is the lowest incremental gain over +-0.3 V of output difference (0.6 Vref). The clipping level is
* where the incremental gain falls to 40 dB, past which the integrator's error exceeds 1% of its output.
.control
foreach side 1 -1
  alter vsign dc = $side
  dc vdm 0 1.2 0.0025
  let out = -$side*(v(outp)-v(outn))
  let in = v(xint2.sumn)-v(xint2.sump)
  let gain = db(abs(deriv(out)/deriv(in)))
  meas dc sweep_at_edge when out=0.3
  meas dc side_gain_db min gain to=$&sweep_at_edge
  meas dc gain_at_edge find gain at=$&sweep_at_edge
  if gain_at_edge < side_gain_db
    let side_gain_db = gain_at_edge
  end
  meas dc sweep_at_clip when gain=40 fall=1
  meas dc side_clip_v find out at=$&sweep_at_clip
end

* input offset: the OTA's own input difference at zero output
let offset_v = dc1.in[0]

* lower of the two sides
let gain_db = dc1.side_gain_db
if dc2.side_gain_db < gain_db
  let gain_db = dc2.side_gain_db
end
let clip_v = dc1.side_clip_v
if dc2.side_clip_v < clip_v
  let clip_v = dc2.side_clip_v
end
print gain_db clip_v offset_v
.endc

.end
