* Unit transmission gate: on-resistance across the signal range and gate charge

vsup vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0
vsig a 0 0.6
vtest b a 1m
xdut a b en enb vdd vss tgate

* switching charge of each control pin, signal at mid supply
vsup2 vdd2 0 {vdd}
vcm2 sig2 0 0.6
ven2 en2 0 pwl(0 0 10n 0 11n {vdd})
venb2 enb2 0 pwl(0 {vdd} 10n {vdd} 11n 0)
xload sig2 sig2 en2 enb2 vdd2 vss tgate

.control
set noaskquit
let ron_max_kohm = 0
foreach level 300 350 600 850
  alter vsig dc = $level * 1m
  op
  let ron_kohm = 1m / abs(i(vtest)) / 1k
  echo "ron_{$level}mv_kohm = $&ron_kohm"
  let ron_max_kohm = max(ron_max_kohm, ron_kohm)
end
echo "ron_max_kohm = $&ron_max_kohm"

tran 10p 20n
meas tran qen integ i(ven2) from=5n to=20n
meas tran qenb integ i(venb2) from=5n to=20n
meas tran swing find v(vdd2) at=1n
let cen = abs(qen) / swing
let cenb = abs(qenb) / swing
echo "cgate_en = $&cen"
echo "cgate_enb = $&cenb"
.endc

.end
