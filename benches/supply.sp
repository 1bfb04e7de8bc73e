* EUCANS supply current in operation: average from the 1.2 V rail over 16 cycles after start-up

.include fixture.spice
.include ../spice/eucans_core.spice

* 0.3 of full scale, DC, through 1 kohm per pin
vinpsrc inp_s 0 0.675
vinnsrc inn_s 0 0.525
rinp inp_s VINP 1k
rinn inn_s VINN 1k

vrstsrc rst_s 0 pwl(0 {vdd} {4*tclk+20n} {vdd} {4*tclk+21n} 0)
xbrst RST rst_s VDRV VSS sg13g2_buf_1

* TE and TP stay low, so a resistor holds each in place of a driver cell
rte TE VSS 1k
rtp TP VSS 1k

xdut VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK RST TE TP DOUT eucans_core

.save i(vdd) v(dout)
.tran 2n {24*tclk} 0 20n

.meas tran idd_total avg i(vdd) from={8*tclk} to={24*tclk}
.meas tran idd_ua param='-idd_total*1e6'

.end
