swdec testbench, ss_cold

.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.param supply=1.08
.temp -10

.include benches/design/swdec_bench.inc
.end
