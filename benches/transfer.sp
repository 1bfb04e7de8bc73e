* EUCANS DC transfer on transistors at one level: 4 reset cycles, then 96 cycles at {level} of full scale
* The transfer bench (eucans/transfer.py) runs this deck once for each of -0.5, 0 and +0.5 of full scale,
* with .param level set, and the three runs side by side.

.include fixture.spice
.include ../spice/eucans_core.spice

* DC input through 1 kohm per pin; full scale is 0.5 V differential, so each pin moves by a quarter of it
vinpsrc inp_s 0 {0.6+0.25*level}
vinnsrc inn_s 0 {0.6-0.25*level}
rinp inp_s VINP 1k
rinn inn_s VINN 1k

* Reset for 4 cycles through a kit standard cell, released 20 ns after a falling clock edge
vrstsrc rst_s 0 pwl(0 {vdd} {4*tclk+20n} {vdd} {4*tclk+21n} 0)
xbrst RST rst_s VDRV VSS sg13g2_buf_1

* TE and TP stay low, so a resistor holds each in place of a driver cell
rte TE VSS 1k
rtp TP VSS 1k

xdut VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK RST TE TP DOUT eucans_core

.save v(clk) v(rst) v(dout)
.tran 2n {100*tclk+30n} 0 20n

.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(rst) v(dout)
.endc

.end
