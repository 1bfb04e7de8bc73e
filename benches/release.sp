* Reset re-timing of the switch decoder: RST released at five delays after CLK falls, behind the clock generator

.param period=976.5625n
.param half={period/2}

vsup vdd 0 {vdd}
vss vss 0 0

* CLK falls at every whole period, its 50 % point 0.5 ns later
vclk clk_src 0 pulse(0 {vdd} {half} 1n 1n {half-1n} {period})
rclk clk_src clk 50

xclk clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd vss clkgen

* RST released at 0.2, 1, 3, 6 and 20 ns after the 50 % point of CLK's fall, in cycles 4, 10, 16, 22 and 28,
* with a 0.2 ns edge as the kit inverter on the sequencer's pin gives. It is asserted again in phase 2,
* three cycles after each release.
.param fall=0.5n
.func release(cycle, delay) {cycle*period + fall + delay - 0.1n}
.func again(cycle) {(cycle + 3)*period + half/2}
vrst rst 0 pwl(0 {vdd}
+ {release(4, 0.2n)} {vdd} {release(4, 0.2n) + 0.2n} 0 {again(4)} 0 {again(4) + 0.2n} {vdd}
+ {release(10, 1n)} {vdd} {release(10, 1n) + 0.2n} 0 {again(10)} 0 {again(10) + 0.2n} {vdd}
+ {release(16, 3n)} {vdd} {release(16, 3n) + 0.2n} 0 {again(16)} 0 {again(16) + 0.2n} {vdd}
+ {release(22, 6n)} {vdd} {release(22, 6n) + 0.2n} 0 {again(22)} 0 {again(22) + 0.2n} {vdd}
+ {release(28, 20n)} {vdd} {release(28, 20n) + 0.2n} 0 {again(28)} 0 {again(28) + 0.2n} {vdd})
vd d 0 0
vte te 0 0
vtp tp 0 0

xdut ph1 ph2 ph1d ph2d d te tp rst sin sinb scm scmb stp stpb stn stnb sdp sdpb sdn sdnb
+ rsti rstib rstc vdd vss swdec

* switch gates of the modulator
c1 ph1 0 0.5p
c2 ph1b 0 0.5p
c3 ph1d 0 0.5p
c4 ph1db 0 0.5p
c5 ph2 0 0.5p
c6 ph2b 0 0.5p
c7 ph2d 0 0.5p
c8 ph2db 0 0.5p
c9 rsti 0 0.5p
c10 rstib 0 0.5p
c11 rstc 0 0.5p

.control
set noaskquit
save v(clk) v(rst) v(ph1) v(ph2) v(rsti) v(rstib) v(rstc)
tran 1n 31.3u 0 5n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(rst) v(ph1) v(ph2) v(rsti) v(rstc)
.endc

.end
