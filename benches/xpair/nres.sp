* xpair negative resistance from AC against -2/gm from a DC step
* ------------------------------------------------------------------
* nres.sp   Differential resistance of the biased pair
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Bias, about 0.16 mA per um of finger on each side
* ------------------------------------------------------------------
Vsup  sup 0 {vdd}
Vstep step sup 0

* Each instance has an AC copy, drains fed through 1 H chokes and the
* tail from a current source, and a DC copy whose drains sit on sources
* and whose tail is held at the AC copy's tail voltage.

* ------------------------------------------------------------------
* xpair_2x8
* ------------------------------------------------------------------
Lp2x8  sup p2x8 1
Ln2x8  sup n2x8 1
Xac2x8 p2x8 n2x8 t2x8 0 xpair_2x8
It2x8  t2x8 0 2.5m
Iac2x8 n2x8 p2x8 dc 0 ac 1

Vdp2x8 dp2x8 0 {vdd}
Vdn2x8 step dn2x8 0
Xdc2x8 dp2x8 dn2x8 s2x8 0 xpair_2x8
Es2x8  s2x8 0 t2x8 0 1

* ------------------------------------------------------------------
* xpair_2x16
* ------------------------------------------------------------------
Lp2x16  sup p2x16 1
Ln2x16  sup n2x16 1
Xac2x16 p2x16 n2x16 t2x16 0 xpair_2x16
It2x16  t2x16 0 5m
Iac2x16 n2x16 p2x16 dc 0 ac 1

Vdp2x16 dp2x16 0 {vdd}
Vdn2x16 step dn2x16 0
Xdc2x16 dp2x16 dn2x16 s2x16 0 xpair_2x16
Es2x16  s2x16 0 t2x16 0 1

* ------------------------------------------------------------------
* xpair_2x8_w2
* ------------------------------------------------------------------
Lp2x8_w2  sup p2x8_w2 1
Ln2x8_w2  sup n2x8_w2 1
Xac2x8_w2 p2x8_w2 n2x8_w2 t2x8_w2 0 xpair_2x8_w2
It2x8_w2  t2x8_w2 0 5m
Iac2x8_w2 n2x8_w2 p2x8_w2 dc 0 ac 1

Vdp2x8_w2 dp2x8_w2 0 {vdd}
Vdn2x8_w2 step dn2x8_w2 0
Xdc2x8_w2 dp2x8_w2 dn2x8_w2 s2x8_w2 0 xpair_2x8_w2
Es2x8_w2  s2x8_w2 0 t2x8_w2 0 1

* ------------------------------------------------------------------
* xpair_2x8_l20
* ------------------------------------------------------------------
Lp2x8_l20  sup p2x8_l20 1
Ln2x8_l20  sup n2x8_l20 1
Xac2x8_l20 p2x8_l20 n2x8_l20 t2x8_l20 0 xpair_2x8_l20
It2x8_l20  t2x8_l20 0 2.5m
Iac2x8_l20 n2x8_l20 p2x8_l20 dc 0 ac 1

Vdp2x8_l20 dp2x8_l20 0 {vdd}
Vdn2x8_l20 step dn2x8_l20 0
Xdc2x8_l20 dp2x8_l20 dn2x8_l20 s2x8_l20 0 xpair_2x8_l20
Es2x8_l20  s2x8_l20 0 t2x8_l20 0 1

.control
set num_threads=1

* Differential impedance at 1 MHz
ac lin 1 1e6 1e6

* A 1 mV step either way on tankn of the DC copies moves only the gate
* of device A and only the drain of device B, since the tail is held.
dc vstep -1m 1m 1m

foreach size 2x8 2x16 2x8_w2 2x8_l20
  let r_ac  = real(ac1.v(p$size) - ac1.v(n$size))
  let gm    = -(dc1.i(vdp$size)[2] - dc1.i(vdp$size)[0]) / 2m
  let gds   = (dc1.i(vdn$size)[2] - dc1.i(vdn$size)[0]) / 2m
  let r_gm  = -2 / gm
  let r_gds = -2 / (gm - gds)
  let ratio = r_ac / r_gm
  let ratio_gds = r_ac / r_gds
  let gm_ms = 1000 * gm
  echo "r_ac_ohm_$size = $&r_ac"
  echo "r_gm_ohm_$size = $&r_gm"
  echo "gm_ms_$size = $&gm_ms"
  echo "ratio_$size = $&ratio"
  echo "ratio_gds_$size = $&ratio_gds"
end

destroy all
.endc
.end
