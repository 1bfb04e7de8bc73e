* EUCANS bench fixture: supply, bench references, bias current and clock

.param tclk=976.5625n

* Truncation-error control of every whole-circuit run. The block benches keep ngspice's default (7), because
* the model takes settling errors near 1e-6 from them.
.option trtol=60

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

* Clock with 1 ns edges through 50 ohm: rises at (k + 1/2) tclk, falls at k tclk. The flat vertices every
* 2 ns up to 23 ns after each edge leave the waveform as it is, but each one is a breakpoint, where ngspice
* restarts with a short backward-Euler step. That keeps the phase edges inside clkgen from being crossed by
* one long step, on which Newton's iteration through the comparator's reset diverged (Design failures, What
* the time-step stops are).
vclksrc clk_s 0 pwl(0 0 1n {vdd} 3n {vdd} 5n {vdd} 7n {vdd} 9n {vdd} 11n {vdd} 13n {vdd} 15n {vdd} 17n {vdd} 19n {vdd} 21n {vdd} 23n {vdd} {tclk/2} {vdd}
+ {tclk/2+1n} 0 {tclk/2+3n} 0 {tclk/2+5n} 0 {tclk/2+7n} 0 {tclk/2+9n} 0 {tclk/2+11n} 0 {tclk/2+13n} 0 {tclk/2+15n} 0 {tclk/2+17n} 0 {tclk/2+19n} 0 {tclk/2+21n} 0 {tclk/2+23n} 0 {tclk} 0) r=0 td={tclk/2}
rclk clk_s CLK 50

* DOUT load
cdout DOUT 0 0.5p
