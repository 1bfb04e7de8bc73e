* Clock generator: non-overlap, delayed phases, edges and supply current

.param period=976.5625n
.param half={period/2}

vsup vdd 0 {vdd}
vss vss 0 0

vclk clk_src 0 pulse(0 {vdd} {half} 1n 1n {half-1n} {period})
rclk clk_src clk 50

xdut clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd vss clkgen

* switch gates of the modulator
c1 ph1 0 0.5p
c2 ph1b 0 0.5p
c3 ph1d 0 0.5p
c4 ph1db 0 0.5p
c5 ph2 0 0.5p
c6 ph2b 0 0.5p
c7 ph2d 0 0.5p
c8 ph2db 0 0.5p

.control
set noaskquit
save v(clk) v(ph1) v(ph1b) v(ph1d) v(ph1db) v(ph2) v(ph2b) v(ph2d) v(ph2db) i(vsup)
tran 0.1n 4.5u

* third cycle: ph1 rises near 2.44 us and falls near 2.93 us
meas tran vhigh find v(clk) at=2.6u
let vmid = vhigh / 2
let vlow = vhigh * 0.1
let vtop = vhigh * 0.9

* 50 % crossings, falling then rising edge of each phase
foreach sig ph1 ph1d ph2 ph2d
  meas tran {$sig}_fall when v($sig)=$&vmid fall=1 td=2.6u
  meas tran {$sig}_rise when v($sig)=$&vmid rise=1 td=2.6u
end
meas tran ph1_rise2 when v(ph1)=$&vmid rise=1 td=3.1u
meas tran ph1d_rise2 when v(ph1d)=$&vmid rise=1 td=3.1u

* non-overlap of each pair, from the falling phase to the rising one
let nov_ph1_ph2_ns = (ph2_rise - ph1_fall) * 1e9
let nov_ph1d_ph2_ns = (ph2_rise - ph1d_fall) * 1e9
let nov_ph1_ph2d_ns = (ph2d_rise - ph1_fall) * 1e9
let nov_ph1d_ph2d_ns = (ph2d_rise - ph1d_fall) * 1e9
let nov_ph2_ph1_ns = (ph1_rise2 - ph2_fall) * 1e9
let nov_ph2d_ph1_ns = (ph1_rise2 - ph2d_fall) * 1e9
let nov_ph2_ph1d_ns = (ph1d_rise2 - ph2_fall) * 1e9
let nov_ph2d_ph1d_ns = (ph1d_rise2 - ph2d_fall) * 1e9
let delay_ph1_ph1d_ns = (ph1d_fall - ph1_fall) * 1e9
let delay_ph2_ph2d_ns = (ph2d_fall - ph2_fall) * 1e9
echo "nov_ph1_ph2_ns = $&nov_ph1_ph2_ns"
echo "nov_ph1d_ph2_ns = $&nov_ph1d_ph2_ns"
echo "nov_ph1_ph2d_ns = $&nov_ph1_ph2d_ns"
echo "nov_ph1d_ph2d_ns = $&nov_ph1d_ph2d_ns"
echo "nov_ph2_ph1_ns = $&nov_ph2_ph1_ns"
echo "nov_ph2d_ph1_ns = $&nov_ph2d_ph1_ns"
echo "nov_ph2_ph1d_ns = $&nov_ph2_ph1d_ns"
echo "nov_ph2d_ph1d_ns = $&nov_ph2d_ph1d_ns"
echo "delay_ph1_ph1d_ns = $&delay_ph1_ph1d_ns"
echo "delay_ph2_ph2d_ns = $&delay_ph2_ph2d_ns"
let nov_min_ns = min(min(min(nov_ph1_ph2_ns, nov_ph1d_ph2_ns), min(nov_ph1_ph2d_ns, nov_ph1d_ph2d_ns)), min(min(nov_ph2_ph1_ns, nov_ph2d_ph1_ns), min(nov_ph2_ph1d_ns, nov_ph2d_ph1d_ns)))
let nov_max_ns = max(max(max(nov_ph1_ph2_ns, nov_ph1d_ph2_ns), max(nov_ph1_ph2d_ns, nov_ph1d_ph2d_ns)), max(max(nov_ph2_ph1_ns, nov_ph2d_ph1_ns), max(nov_ph2_ph1d_ns, nov_ph2d_ph1d_ns)))
let delay_min_ns = min(delay_ph1_ph1d_ns, delay_ph2_ph2d_ns)
let delay_max_ns = max(delay_ph1_ph1d_ns, delay_ph2_ph2d_ns)
echo "nov_min_ns = $&nov_min_ns"
echo "nov_max_ns = $&nov_max_ns"
echo "delay_min_ns = $&delay_min_ns"
echo "delay_max_ns = $&delay_max_ns"

* 10 to 90 % edges, and skew of each complement against its partner
let edge_max_ns = 0
let skew_max_ns = 0
foreach sig ph1 ph1d ph2 ph2d
  meas tran r1 when v($sig)=$&vlow rise=1 td=2.3u
  meas tran r2 when v($sig)=$&vtop rise=1 td=2.3u
  meas tran f1 when v($sig)=$&vtop fall=1 td=2.3u
  meas tran f2 when v($sig)=$&vlow fall=1 td=2.3u
  meas tran br1 when v({$sig}b)=$&vlow rise=1 td=2.3u
  meas tran br2 when v({$sig}b)=$&vtop rise=1 td=2.3u
  meas tran bf1 when v({$sig}b)=$&vtop fall=1 td=2.3u
  meas tran bf2 when v({$sig}b)=$&vlow fall=1 td=2.3u
  meas tran sr when v($sig)=$&vmid rise=1 td=2.3u
  meas tran sf when v($sig)=$&vmid fall=1 td=2.3u
  meas tran bsr when v({$sig}b)=$&vmid rise=1 td=2.3u
  meas tran bsf when v({$sig}b)=$&vmid fall=1 td=2.3u
  let rise_ns = (r2 - r1) * 1e9
  let fall_ns = (f2 - f1) * 1e9
  let brise_ns = (br2 - br1) * 1e9
  let bfall_ns = (bf2 - bf1) * 1e9
  let skew_ns = max(abs(sr - bsf), abs(sf - bsr)) * 1e9
  echo "rise_{$sig}_ns = $&rise_ns"
  echo "fall_{$sig}_ns = $&fall_ns"
  echo "rise_{$sig}b_ns = $&brise_ns"
  echo "fall_{$sig}b_ns = $&bfall_ns"
  echo "skew_{$sig}_ns = $&skew_ns"
  let edge_max_ns = max(edge_max_ns, max(max(rise_ns, fall_ns), max(brise_ns, bfall_ns)))
  let skew_max_ns = max(skew_max_ns, skew_ns)
end
echo "edge_max_ns = $&edge_max_ns"
echo "skew_max_ns = $&skew_max_ns"

* average supply current over two whole cycles
meas tran idd avg i(vsup) from=2.44u to=4.39u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc

.end
