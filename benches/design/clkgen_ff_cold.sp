clkgen testbench, ff_cold

.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
.param supply=1.32
.temp -10

.include benches/design/clkgen_bench.inc
.end
