* EUCANS self-test on transistors: 4 reset cycles and 128 counted cycles at +Vref/4, then again at -Vref/4

.include fixture.spice

* KLU finds the operating point of mismatch sample 2 only with a lower pivot threshold: with the sign-off
* setting alone it reports a singular matrix at the top plates of integrator 2 and gmin and source
* stepping both fail (Design failures, Mismatch sample 2 lost its operating point under KLU)
.option pivrel=1e-5 pivtol=1e-20
.include ../spice/eucans_core.spice

* Input pins held at common mode through 1 kohm
vinsrc in_s 0 0.6
rinp in_s VINP 1k
rinn in_s VINN 1k

* Test controls through kit standard cells; each change lands 20 ns after a falling CLK edge
vrstsrc rst_s 0 pwl(0 {vdd} {4*tclk+20n} {vdd} {4*tclk+21n} 0 {132*tclk+20n} 0 {132*tclk+21n} {vdd} {136*tclk+20n} {vdd} {136*tclk+21n} 0)
vtpsrc tp_s 0 pwl(0 {vdd} {132*tclk+20n} {vdd} {132*tclk+21n} 0)
xbrst RST rst_s VDRV VSS sg13g2_buf_1
xbtp TP tp_s VDRV VSS sg13g2_buf_1

* TE stays high, so a resistor holds it in place of a driver cell
rte VDRV TE 1k

xdut VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK RST TE TP DOUT eucans_core

.save v(clk) v(rst) v(dout) v(xdut.xint1.sump) v(xdut.xint1.sumn)
+ v(xdut.rsti) v(xdut.vcmi) v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.tran 2n {264*tclk+30n} 0 20n

.control
run

* OTA1 input common mode while held in reset. These measures sit in the control section: a .meas line in
* batch mode makes ngspice run the whole transient a second time.
meas tran sump_reset avg v(xdut.xint1.sump) from=1u to=3u
meas tran sumn_reset avg v(xdut.xint1.sumn) from=1u to=3u
let ota1_in_cm_reset = (sump_reset + sumn_reset) / 2
echo "ota1_in_cm_reset = $&ota1_in_cm_reset"

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(rst) v(dout) v(xdut.rsti) v(xdut.vcmi) v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc

.end
