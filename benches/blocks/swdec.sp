* Switch decoder: truth table over reset, test levels and both decisions, edges and supply current

.param period=976.5625n
.param half={period/2}

vsup vdd 0 {vdd}
vss vss 0 0

* phases as the clock generator makes them: 3 ns non-overlap, delayed phases fall 2 ns later
vph2 ph2_src 0 pulse(0 {vdd} 3n 1n 1n {half-7n} {period})
vph2d ph2d_src 0 pulse(0 {vdd} 3n 1n 1n {half-5n} {period})
vph1 ph1_src 0 pulse(0 {vdd} {half+3n} 1n 1n {half-7n} {period})
vph1d ph1d_src 0 pulse(0 {vdd} {half+3n} 1n 1n {half-5n} {period})
rph1 ph1_src ph1 50
rph2 ph2_src ph2 50
rph1d ph1d_src ph1d 50
rph2d ph2d_src ph2d 50

* te, tp and rst move 20 ns after clk falls, d 10 ns after ph1 rises
.param t0=20n
.param td={half+13n}
vrst rst_src 0 pwl(0 {vdd} {2*period+t0} {vdd} {2*period+t0+1n} 0)
vte te_src 0 pwl(0 0 {4*period+t0} 0 {4*period+t0+1n} {vdd} {6*period+t0} {vdd} {6*period+t0+1n} 0)
vtp tp_src 0 pwl(0 0 {4*period+t0} 0 {4*period+t0+1n} {vdd} {5*period+t0} {vdd} {5*period+t0+1n} 0)
vd d_src 0 pwl(0 0 {td} 0 {td+1n} {vdd} {period+td} {vdd} {period+td+1n} 0
+ {2*period+td} 0 {2*period+td+1n} {vdd} {3*period+td} {vdd} {3*period+td+1n} 0
+ {4*period+td} 0 {4*period+td+1n} {vdd} {5*period+td} {vdd} {5*period+td+1n} 0)
rrst rst_src rst 50
rte te_src te 50
rtp tp_src tp 50
rd d_src d 50

xdut ph1 ph2 ph1d ph2d d te tp rst sin sinb scm scmb stp stpb stn stnb sdp sdpb sdn sdnb
+ rsti rstib rstc vdd vss swdec

* switch gates of the modulator
c1 sin 0 0.5p
c2 sinb 0 0.5p
c3 scm 0 0.5p
c4 scmb 0 0.5p
c5 stp 0 0.5p
c6 stpb 0 0.5p
c7 stn 0 0.5p
c8 stnb 0 0.5p
c9 sdp 0 0.5p
c10 sdpb 0 0.5p
c11 sdn 0 0.5p
c12 sdnb 0 0.5p
c13 rsti 0 0.5p
c14 rstib 0 0.5p
c15 rstc 0 0.5p

.control
set noaskquit
save v(ph1) v(sin) v(sinb) v(scm) v(scmb) v(stp) v(stpb) v(stn) v(stnb) v(sdp) v(sdpb) v(sdn) v(sdnb)
+ v(rsti) v(rstib) v(rstc) i(vsup)
tran 0.5n 6.9u

meas tran vhigh find v(ph1) at=0.7u
let vmid = vhigh / 2
let vlow = vhigh * 0.1
let vtop = vhigh * 0.9
let period = 976.5625e-9

* expected levels in phase 2 (first half) and phase 1 of cycles 1 to 6
compose p2_sin values 0 0 0 0 0 0
compose p1_sin values 1 1 1 0 0 1
compose p2_scm values 0 0 0 0 0 0
compose p1_scm values 0 0 0 1 1 0
compose p2_stp values 0 0 0 0 0 0
compose p1_stp values 0 0 0 1 0 0
compose p2_stn values 0 0 0 0 0 0
compose p1_stn values 0 0 0 0 1 0
compose p2_sdp values 1 0 1 0 1 0
compose p1_sdp values 0 0 0 0 0 0
compose p2_sdn values 0 1 0 1 0 1
compose p1_sdn values 0 0 0 0 0 0
compose p2_rsti values 1 1 0 0 0 0
compose p1_rsti values 1 0 0 0 0 0
compose p2_rstc values 1 1 0 0 0 0
compose p1_rstc values 1 1 0 0 0 0

* every output and complement sampled in the middle of each phase
let errors = 0
let cycle = 1
while cycle le 6
  let index = cycle - 1
  let t2 = (cycle + 0.25) * period
  let t1 = (cycle + 0.75) * period
  foreach sig sin scm stp stn sdp sdn rsti rstc
    meas tran level find v($sig) at=$&t2
    let bit = level gt vmid
    let want = p2_{$sig}[$&index]
    if bit ne want
      echo "wrong $sig in phase 2 of cycle $&cycle"
      let errors = errors + 1
    end
    meas tran level find v($sig) at=$&t1
    let bit = level gt vmid
    let want = p1_{$sig}[$&index]
    if bit ne want
      echo "wrong $sig in phase 1 of cycle $&cycle"
      let errors = errors + 1
    end
  end
  foreach sig sin scm stp stn sdp sdn rsti
    meas tran level find v($sig) at=$&t2
    meas tran levelb find v({$sig}b) at=$&t2
    let errors = errors + ((level gt vmid) eq (levelb gt vmid))
    meas tran level find v($sig) at=$&t1
    meas tran levelb find v({$sig}b) at=$&t1
    let errors = errors + ((level gt vmid) eq (levelb gt vmid))
  end
  let cycle = cycle + 1
end
echo "truth_errors = $&errors"

* 10 to 90 % edges and complement skew, on the first pulse of each output after reset
let edge_max_ns = 0
let skew_max_ns = 0
foreach sig sin scm stp stn sdp sdn
  meas tran r1 when v($sig)=$&vlow rise=1 td=1.9u
  meas tran r2 when v($sig)=$&vtop rise=1 td=1.9u
  meas tran f1 when v($sig)=$&vtop fall=1 td=1.9u
  meas tran f2 when v($sig)=$&vlow fall=1 td=1.9u
  meas tran sr when v($sig)=$&vmid rise=1 td=1.9u
  meas tran sf when v($sig)=$&vmid fall=1 td=1.9u
  meas tran bsf when v({$sig}b)=$&vmid fall=1 td=1.9u
  meas tran bsr when v({$sig}b)=$&vmid rise=1 td=1.9u
  let rise_ns = (r2 - r1) * 1e9
  let fall_ns = (f2 - f1) * 1e9
  let skew_ns = max(abs(sr - bsf), abs(sf - bsr)) * 1e9
  echo "rise_{$sig}_ns = $&rise_ns"
  echo "fall_{$sig}_ns = $&fall_ns"
  echo "skew_{$sig}_ns = $&skew_ns"
  let edge_max_ns = max(edge_max_ns, max(rise_ns, fall_ns))
  let skew_max_ns = max(skew_max_ns, skew_ns)
end

* reset outputs fall once, after it is released
meas tran f1 when v(rsti)=$&vtop fall=1 td=1.9u
meas tran f2 when v(rsti)=$&vlow fall=1 td=1.9u
meas tran sf when v(rsti)=$&vmid fall=1 td=1.9u
meas tran bsr when v(rstib)=$&vmid rise=1 td=1.9u
let fall_rsti_ns = (f2 - f1) * 1e9
let skew_rsti_ns = abs(sf - bsr) * 1e9
meas tran f1 when v(rstc)=$&vtop fall=1 td=1.9u
meas tran f2 when v(rstc)=$&vlow fall=1 td=1.9u
let fall_rstc_ns = (f2 - f1) * 1e9
echo "fall_rsti_ns = $&fall_rsti_ns"
echo "skew_rsti_ns = $&skew_rsti_ns"
echo "fall_rstc_ns = $&fall_rstc_ns"
let edge_max_ns = max(edge_max_ns, max(fall_rsti_ns, fall_rstc_ns))
let skew_max_ns = max(skew_max_ns, skew_rsti_ns)
echo "edge_max_ns = $&edge_max_ns"
echo "skew_max_ns = $&skew_max_ns"

let tstart = 2 * period
let tstop = 6 * period
meas tran idd avg i(vsup) from=$&tstart to=$&tstop
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc

.end
