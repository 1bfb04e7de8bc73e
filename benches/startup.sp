* EUCANS start-up: supply ramped from 0 in 10 us, OTA output common modes 16 cycles after the ramp

.include fixture.spice
.include ../spice/eucans_core.spice

* Supply ramp on the core rail; the bench references are already up
vramp VDDR 0 pwl(0 0 10u {vdd})
rramp VDDR VDDC 1

vinsrc in_s 0 0.6
rinp in_s VINP 1k
rinn in_s VINN 1k

* Reset held through the ramp and two cycles after it, as RSTN would be
vrstsrc rst_s 0 pwl(0 {vdd} {12*tclk+20n} {vdd} {12*tclk+21n} 0)
xbrst RST rst_s VDRV VSS sg13g2_buf_1

* TE and TP stay low, so a resistor holds each in place of a driver cell
rte TE VSS 1k
rtp TP VSS 1k

xdut VDDC VSS VINP VINN VREFP VREFN VCM IBIAS CLK RST TE TP DOUT eucans_core

.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcm)
* A 10 ns maximum step, where the other whole-circuit decks take 20 ns: during start-up the comparator can see
* its inputs far from VCM and regenerate over a hundred nanoseconds, past the clock's breakpoints, and with
* 20 ns steps that regeneration still ended in a diverged Newton iteration in the planted OTA2 fault at
* ss_cold (Design failures, Planted OTA2 fault stopped in a slow comparator, and Whole-circuit cost cut by a
* third)
.tran 2n {27*tclk} 0 10n uic

* Output common modes at the end of phase 1, 16 cycles after the ramp ends
.meas tran cm1 find par('(v(xdut.x1p)+v(xdut.x1n))/2-v(vcm)') at={27*tclk-10n}
.meas tran cm2 find par('(v(xdut.x2p)+v(xdut.x2n))/2-v(vcm)') at={27*tclk-10n}
.meas tran cm_error_mv param='1000*max(abs(cm1),abs(cm2))'

.end
