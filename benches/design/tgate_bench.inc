* tgate testbench body, included after the corner lines

.include build/xschem/tgate.spice

vsup vdd 0 {supply}
vss vss 0 0
ven en 0 {supply}
venb enb 0 0
vsig a 0 0.6
vtest b a 1m
xdut a b en enb vdd vss tgate

* switching charge of each control pin, signal at mid supply
vsup2 vdd2 0 {supply}
vcm2 sig2 0 0.6
ven2 en2 0 pwl(0 0 10n 0 11n {supply})
venb2 enb2 0 pwl(0 {supply} 10n {supply} 11n 0)
xload sig2 sig2 en2 enb2 vdd2 vss tgate

.control
set noaskquit
foreach level 0.3 0.35 0.6 0.85
  alter vsig dc = $level
  op
  let ron = 1m / abs(i(vtest))
  echo "ron_$level = $&ron"
end

tran 10p 20n
meas tran qen integ i(ven2) from=5n to=20n
meas tran qenb integ i(venb2) from=5n to=20n
meas tran swing find v(vdd2) at=1n
let cen = abs(qen) / swing
let cenb = abs(qenb) / swing
echo "cgate_en = $&cen"
echo "cgate_enb = $&cenb"
.endc
