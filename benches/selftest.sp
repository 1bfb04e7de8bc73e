* EUCANS self-test on transistors, run by bist_seq in Icarus through d_cosim: 128 counted cycles at each polarity

.include fixture.spice

.include ../spice/eucans_core.spice

* Input pins held at common mode through 1 kohm
vinsrc in_s 0 0.6
rinp in_s VINP 1k
rinn in_s VINN 1k

* Tester pins: RSTN released a quarter cycle after power-up, TM raised at once
vrstnsrc RSTN 0 pwl(0 0 {tclk/4} 0 {tclk/4+1n} {vdd})
vtmsrc TM 0 pwl(0 0 5n 0 6n {vdd})

* Sequencer, built by make cosim. Its outputs change about 3 ns after each falling CLK edge. The decimation
* filter runs beside it in each mode on the same CLK, RSTN and DOUT and writes its words to decimator_words.txt
* in the run's folder.
abin [CLK RSTN TM DOUT] [dclk drstn dtm ddout] seqin
.model seqin adc_bridge(in_low={vdd/2} in_high={vdd/2})
aseq [dclk drstn dtm ddout] [dte dtp drstb dpass ddone] bist
.model bist d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bist_seq_cosim.vvp"]
aout [dte dtp drstb dpass ddone] [te_s tp_s rstb_s pass_s done_s] seqout
.model seqout dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* Kit standard cells drive the pins. RST comes inverted from the sequencer, so it is high from the operating
* point on, before the first event reaches Icarus.
xbte TE te_s VDRV VSS sg13g2_buf_1
xbtp TP tp_s VDRV VSS sg13g2_buf_1
xbrst RST rstb_s VDRV VSS sg13g2_inv_1
xbpass PASS pass_s VDRV VSS sg13g2_buf_1
xbdone DONE done_s VDRV VSS sg13g2_buf_1
cpass PASS 0 0.5p
cdone DONE 0 0.5p

xdut VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK RST TE TP DOUT eucans_core

* The sequencer starts on the third falling edge, so DONE rises just after the 267th
.save v(vdd) v(clk) v(rstn) v(rst) v(dout) v(te) v(tp) v(pass) v(done) v(xdut.xint1.sump) v(xdut.xint1.sumn)
+ v(xdut.rsti) v(xdut.vcmi) v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.tran 2n {267*tclk+60n} 0 20n

.control
* Event devices make ngspice drop trtol to 1 unless xtrtol is set; this is the fixture's trtol
set xtrtol=60
run

* OTA1 input common mode while held in reset. These measures sit in the control section: a .meas line in
* batch mode makes ngspice run the whole transient a second time.
meas tran sump_reset avg v(xdut.xint1.sump) from=1u to=3u
meas tran sumn_reset avg v(xdut.xint1.sumn) from=1u to=3u
let ota1_in_cm_reset = (sump_reset + sumn_reset) / 2
echo "ota1_in_cm_reset = $&ota1_in_cm_reset"

* PASS and DONE at the end of the run, as logic levels. The vectors take other names than the nodes,
* which a let of the same name would overwrite.
let last = length(time) - 1
let pass_level = v(pass)[last] gt v(vdd)[last] / 2
let done_level = v(done)[last] gt v(vdd)[last] / 2
echo "pass = $&pass_level"
echo "done = $&done_level"

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(rstn) v(rst) v(dout) v(te) v(tp) v(pass) v(done) v(xdut.rsti) v(xdut.vcmi) v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc

.end
