* EUCANS integrator swing: reset, then a DC input at 0.75 of full scale for 200 cycles

.include fixture.spice
.include ../spice/eucans_core.spice

* 0.75 FS differential through 1 kohm per pin
vinpsrc inp_s 0 0.7875
vinnsrc inn_s 0 0.4125
rinp inp_s VINP 1k
rinn inn_s VINN 1k

vrstsrc rst_s 0 pwl(0 {vdd} {4*tclk+20n} {vdd} {4*tclk+21n} 0)
xbrst RST rst_s VDRV VSS sg13g2_buf_1

* TE and TP stay low, so a resistor holds each in place of a driver cell
rte TE VSS 1k
rtp TP VSS 1k

xdut VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK RST TE TP DOUT eucans_core

.save v(clk) v(rst) v(dout) v(xdut.ph1) v(xdut.ph2) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.rsti) v(xdut.vcmi) v(vcm)
.tran 2n {204*tclk+30n} 0 20n

.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(rst) v(dout) v(xdut.ph1) v(xdut.ph2) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.rsti) v(xdut.vcmi) v(vcm)
.endc

.end
