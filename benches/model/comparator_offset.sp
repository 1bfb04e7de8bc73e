* Comparator offset: decisions on a slow differential ramp through zero, up and then down

.param period=976.5625n
.param half={period/2}
.param cm=0.6

vsup vdd 0 {vdd}
vss vss 0 0

* ph1 with 1 ns edges through 50 ohm, low for the first half period
vclk clk_src 0 pulse(0 {vdd} {half} 1n 1n {half-1n} {period})
rclk clk_src clk 50

* One preset cycle, then a ramp from -1 mV to +1 mV over 32 cycles and back over 32 more, so each decision
* sees an input 62.5 uV from the last one's
.param t0=20n
vdiff diff 0 pwl(0 -1m {period+t0} -1m {33*period+t0} 1m {65*period+t0} -1m)
einp inp_src 0 vol='{cm}+v(diff)/2'
einn inn_src 0 vol='{cm}-v(diff)/2'
rinp inp_src inp 1k
rinn inn_src inn 1k

* rst for the first cycle, released 20 ns after ph1 falls
vrst rst_src 0 pwl(0 {vdd} {period+t0} {vdd} {period+t0+1n} 0)
rrst rst_src rst 50

xdut inp inn clk rst q qb vdd vss comparator
cq q 0 20f
cqb qb 0 20f

.control
save v(clk) v(q) v(diff) v(rst)
tran 1n 64.46u 0 5n
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(clk) v(q) v(diff) v(rst)
.endc

.end
