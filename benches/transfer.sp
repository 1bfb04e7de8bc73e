* EUCANS DC transfer on transistors: 96 cycles each at -0.5, 0 and +0.5 of full scale, reset before each

.include fixture.spice
.include ../spice/eucans_core.spice

* Input steps during each reset, through 1 kohm per pin
vinpsrc inp_s 0 pwl(0 0.475 {100*tclk+20n} 0.475 {100*tclk+120n} 0.6 {200*tclk+20n} 0.6 {200*tclk+120n} 0.725)
vinnsrc inn_s 0 pwl(0 0.725 {100*tclk+20n} 0.725 {100*tclk+120n} 0.6 {200*tclk+20n} 0.6 {200*tclk+120n} 0.475)
rinp inp_s VINP 1k
rinn inn_s VINN 1k

* Reset for 4 cycles before each level, through kit standard cells
vrstsrc rst_s 0 pwl(0 {vdd} {4*tclk+20n} {vdd} {4*tclk+21n} 0 {100*tclk+20n} 0 {100*tclk+21n} {vdd}
+ {104*tclk+20n} {vdd} {104*tclk+21n} 0 {200*tclk+20n} 0 {200*tclk+21n} {vdd} {204*tclk+20n} {vdd} {204*tclk+21n} 0)
xbrst RST rst_s VDRV VSS sg13g2_buf_1

* TE and TP stay low, so a resistor holds each in place of a driver cell
rte TE VSS 1k
rtp TP VSS 1k

xdut VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK RST TE TP DOUT eucans_core

.save v(clk) v(rst) v(dout)
.tran 2n {300*tclk+30n} 0 5n

.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(rst) v(dout)
.endc

.end
