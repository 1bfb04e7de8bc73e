* Comparator: decision time of D for 1 mV of either sign, decisions at +-1 mV and +-300 mV, idle current

.param period=976.5625n
.param half={period/2}
.param cm=0.6

vsup vdd 0 {vdd}
vss vss 0 0

* ph1 with 1 ns edges through 50 ohm, low for the first half period
vclk clk_src 0 pulse(0 {vdd} {half} 1n 1n {half-1n} {period})
rclk clk_src clk 50

* preset cycle, then -300 mV, +1 mV, -1 mV, +300 mV, -300 mV, +1 mV
* inputs move 20 ns after ph1 falls, as x2 does after phase 1
.param t0=20n
vdiff diff 0 pwl(0 -0.3 {period+t0} -0.3 {period+t0+1n} -0.3
+ {2*period+t0} -0.3 {2*period+t0+1n} 1m
+ {3*period+t0} 1m {3*period+t0+1n} -1m
+ {4*period+t0} -1m {4*period+t0+1n} 0.3
+ {5*period+t0} 0.3 {5*period+t0+1n} -0.3
+ {6*period+t0} -0.3 {6*period+t0+1n} 1m)
einp inp_src 0 vol='{cm}+v(diff)/2'
einn inn_src 0 vol='{cm}-v(diff)/2'
rinp inp_src inp 1k
rinn inn_src inn 1k

* rst for the first cycle, released 20 ns after ph1 falls
vrst rst_src 0 pwl(0 {vdd} {period+t0} {vdd} {period+t0+1n} 0)
rrst rst_src rst 50

xdut inp inn clk rst q qb vdd vss comparator

* The load of D in the modulator core: the DOUT buffer's first inverter, the d wire and the two d inputs of
* the switch decoder (an inverter and a NAND input, each drawn here as an inverter of the same sizes).
* qb drives nothing there.
xbn1 dbuf q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp1 dbuf q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwd q vss 20f
xpdn dn q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xndn dn q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpsd sdpb q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xnsd sdpb q vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u

.control
set noaskquit
save v(clk) v(q) v(qb) i(vsup)
tran 0.1n 7.4u

meas tran vhigh find v(clk) at=0.7u
let vmid = vhigh / 2

* decisions, each sampled just before the next ph1 edge
meas tran q_preset find v(q) at=0.97u
meas tran qb_preset find v(qb) at=0.97u
meas tran q_m300a find v(q) at=2.431u
meas tran q_p1a find v(q) at=3.408u
meas tran q_m1 find v(q) at=4.384u
meas tran q_p300 find v(q) at=5.361u
meas tran q_m300b find v(q) at=6.338u
meas tran q_p1b find v(q) at=7.3u

* decision time at 1 mV, ph1 edge to D (q) at half supply, rising for +1 mV and falling for -1 mV
meas tran tclk_p1 when v(clk)=$&vmid rise=3
meas tran tq_p1 when v(q)=$&vmid rise=1 td=2.4u
meas tran tclk_m1 when v(clk)=$&vmid rise=4
meas tran tq_m1 when v(q)=$&vmid fall=1 td=3.4u

* idle supply current, latched and precharged
meas tran idd_eval avg i(vsup) from=6.6u to=6.8u
meas tran idd_reset avg i(vsup) from=5.9u to=6.3u

let decision_p1mv_ns = (tq_p1 - tclk_p1) * 1e9
let decision_m1mv_ns = (tq_m1 - tclk_m1) * 1e9
let preset_ok = (q_preset gt vmid) and (qb_preset lt vmid)
let sign_p1mv_ok = (q_p1a gt vmid) and (q_p1b gt vmid)
let sign_m1mv_ok = q_m1 lt vmid
let sign_p300mv_ok = q_p300 gt vmid
let sign_m300mv_ok = (q_m300a lt vmid) and (q_m300b lt vmid)
let idd_eval_na = abs(idd_eval) * 1e9
let idd_reset_na = abs(idd_reset) * 1e9
echo "decision_p1mv_ns = $&decision_p1mv_ns"
echo "decision_m1mv_ns = $&decision_m1mv_ns"
echo "preset_ok = $&preset_ok"
echo "sign_p1mv_ok = $&sign_p1mv_ok"
echo "sign_m1mv_ok = $&sign_m1mv_ok"
echo "sign_p300mv_ok = $&sign_p300mv_ok"
echo "sign_m300mv_ok = $&sign_m300mv_ok"
echo "idd_eval_na = $&idd_eval_na"
echo "idd_reset_na = $&idd_reset_na"
let decision_1mv_ns = max(decision_p1mv_ns, decision_m1mv_ns)
let signs_ok = preset_ok and sign_p1mv_ok and sign_m1mv_ok and sign_p300mv_ok and sign_m300mv_ok
let idd_idle_na = max(idd_eval_na, idd_reset_na)
echo "decision_1mv_ns = $&decision_1mv_ns"
echo "signs_ok = $&signs_ok"
echo "idd_idle_na = $&idd_idle_na"
.endc

.end
