swdec testbench, tt

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param supply=1.2
.temp 27

.include benches/design/swdec_bench.inc
.end
