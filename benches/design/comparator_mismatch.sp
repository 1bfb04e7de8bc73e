comparator offset, tt with mismatch

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param supply=1.2
.temp 27

.include build/xschem/comparator.spice

vsup vdd 0 {supply}
vss vss 0 0

* 20 MHz clock so that a slow ramp crosses the offset in 0.5 mV steps per decision
vclk clk_src 0 pulse(0 {supply} 25n 1n 1n 24n 50n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 {supply} 60n {supply} 61n 0)
rrst rst_src rst 50

* -25 mV to +25 mV over 100 decisions
vdiff diff 0 pwl(0 -25m 100n -25m 5.1u 25m)
einp inp 0 vol='0.6+v(diff)/2'
einn inn 0 vol='0.6-v(diff)/2'

xdut inp inn clk rst q qb vdd vss comparator
cq q 0 20f
cqb qb 0 20f

.options method=gear reltol=1e-4

.control
set noaskquit
save v(q) v(diff)
let offsets = vector(20)
let seed = 0
while seed lt 20
  setseed $&seed
  mc_source
  tran 0.5n 5.2u
  meas tran ttrip when v(q)=0.6 rise=1 td=150n
  meas tran vtrip find v(diff) at=ttrip
  let offsets[seed] = vtrip
  let seed = seed + 1
end
let offset_mean_mv = mean(offsets) * 1e3
let offset_sigma_mv = sqrt(mean((offsets - mean(offsets)) * (offsets - mean(offsets)))) * 1e3
print offsets
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_sigma_mv = $&offset_sigma_mv"
.endc
.end
