* xpair negative resistance from AC against -2/gm from a DC step
* ------------------------------------------------------------------
* nres.sp   Differential resistance of the biased pair
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------
.param itail_2x8  = 2.5m
.param itail_2x16 = 5m

Vsup  sup 0 {vdd}

* ------------------------------------------------------------------
* AC copies: drains fed through chokes, tail from a current source
* ------------------------------------------------------------------
Lp8   sup p8 1
Ln8   sup n8 1
Xac8  p8 n8 t8 0 xpair_2x8
It8   t8 0 {itail_2x8}
Iac8  n8 p8 dc 0 ac 1

Lp16  sup p16 1
Ln16  sup n16 1
Xac16 p16 n16 t16 0 xpair_2x16
It16  t16 0 {itail_2x16}
Iac16 n16 p16 dc 0 ac 1

* ------------------------------------------------------------------
* DC copies: drains from sources, tail held at the AC copy's tail
* ------------------------------------------------------------------
Vstep step sup 0

Vdp8  dp8 0 {vdd}
Vdn8  step dn8 0
Xdc8  dp8 dn8 s8 0 xpair_2x8
Es8   s8 0 t8 0 1

Vdp16 dp16 0 {vdd}
Vdn16 step dn16 0
Xdc16 dp16 dn16 s16 0 xpair_2x16
Es16  s16 0 t16 0 1

.control
set num_threads=1

* Differential impedance at 1 MHz
ac lin 1 1e6 1e6
let r_ac = real(v(p8) - v(n8))
set r_ac_8 = "$&r_ac"
let r_ac = real(v(p16) - v(n16))
set r_ac_16 = "$&r_ac"
destroy all

* A 1 mV step either way on tankn of the DC copies moves only the gate
* of device A and only the drain of device B, since the tail is held.
dc vstep -1m 1m 1m
let gm = -(i(vdp8)[2] - i(vdp8)[0]) / 2m
let gds = (i(vdn8)[2] - i(vdn8)[0]) / 2m
let r_ac = $r_ac_8
let r_gm = -2 / gm
let r_gds = -2 / (gm - gds)
echo "r_ac_2x8_ohm = $&r_ac"
echo "r_gm_2x8_ohm = $&r_gm"
let ratio = r_ac / r_gm
echo "ratio_2x8 = $&ratio"
let ratio = r_ac / r_gds
echo "ratio_gds_2x8 = $&ratio"

let gm = -(i(vdp16)[2] - i(vdp16)[0]) / 2m
let gds = (i(vdn16)[2] - i(vdn16)[0]) / 2m
let r_ac = $r_ac_16
let r_gm = -2 / gm
let r_gds = -2 / (gm - gds)
echo "r_ac_2x16_ohm = $&r_ac"
echo "r_gm_2x16_ohm = $&r_gm"
let ratio = r_ac / r_gm
echo "ratio_2x16 = $&ratio"
let ratio = r_ac / r_gds
echo "ratio_gds_2x16 = $&ratio"
destroy all
.endc
.end
