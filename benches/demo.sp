* EUCANS demonstration: reset, then 60 cycles at +0.5 of full scale

.include fixture.spice
.include ../spice/eucans_core.spice

vinpsrc inp_s 0 0.725
vinnsrc inn_s 0 0.475
rinp inp_s VINP 1k
rinn inn_s VINN 1k

vrstsrc rst_s 0 pwl(0 {vdd} {4*tclk+20n} {vdd} {4*tclk+21n} 0)
vtesrc te_s 0 0
xbrst RST rst_s VDRV VSS sg13g2_buf_1
xbte TE te_s VDRV VSS sg13g2_buf_1
xbtp TP te_s VDRV VSS sg13g2_buf_1

xdut VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK RST TE TP DOUT eucans_core

.save v(clk) v(rst) v(dout) v(xdut.ph1) v(xdut.ph2) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.tran 2n {64*tclk+30n} 0 20n

.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(rst) v(dout) v(xdut.ph1) v(xdut.ph2) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc

.end
