tgate testbench, ss_hot

.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.param supply=1.08
.temp 70

.include benches/design/tgate_bench.inc
.end
