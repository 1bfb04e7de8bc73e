* EUCANS bench fixture: supply, bench references, bias current and clock

.param tclk=976.5625n


* Supply and the bench's own rail for the bias current
vdd VDD 0 {vdd}
vss VSS 0 0
vbench bench 0 1.2

* Rail of the bench's own kit cells that drive the test pins
vdrv VDRV 0 {vdd}

* Bench current source, 5 uA into IBIAS with 10 Mohm output resistance
ibias bench IBIAS 5u
rbias bench IBIAS 10meg

* IBIAS pad, ESD diodes and probe
cpad IBIAS 0 2p

* Reference and common mode through 50 ohm
vcmsrc cm_s 0 0.6
rcm cm_s VCM 50
vrpsrc rp_s 0 0.85
rrp rp_s VREFP 50
vrnsrc rn_s 0 0.35
rrn rn_s VREFN 50

* Clock with 1 ns edges through 50 ohm: rises at (k + 1/2) tclk, falls at k tclk
vclksrc clk_s 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_s CLK 50

* DOUT load
cdout DOUT 0 0.5p
