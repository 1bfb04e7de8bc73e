clkgen testbench, ss_hot

.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.param supply=1.08
.temp 70

.include benches/design/clkgen_bench.inc
.end
