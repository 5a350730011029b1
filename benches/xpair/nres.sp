* xpair negative resistance from AC against -2/gm from a DC step
* ------------------------------------------------------------------
* nres.sp   Differential resistance of the biased pair
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Bias, about 0.16 mA per um of finger on each side
* ------------------------------------------------------------------
Vsup  sup 0 {vdd}
Vstep supn sup 0

* Drains are fed through 1 H chokes and zero-volt ammeters, the tail
* from a current source. The tail also has a 1 Tohm path to a hold
* source, which is set to the tail voltage and shorted for the DC step.

* ------------------------------------------------------------------
* xpair_2x8
* ------------------------------------------------------------------
Vmp2x8  sup mp2x8 0
Vmn2x8  supn mn2x8 0
Lp2x8   mp2x8 p2x8 1
Ln2x8   mn2x8 n2x8 1
Xdut2x8 p2x8 n2x8 t2x8 0 xpair_2x8
It2x8   t2x8 0 2.5m
Iac2x8  n2x8 p2x8 dc 0 ac 1
Rh2x8   t2x8 h2x8 1e12
Vh2x8   h2x8 0 0

* ------------------------------------------------------------------
* xpair_2x16
* ------------------------------------------------------------------
Vmp2x16  sup mp2x16 0
Vmn2x16  supn mn2x16 0
Lp2x16   mp2x16 p2x16 1
Ln2x16   mn2x16 n2x16 1
Xdut2x16 p2x16 n2x16 t2x16 0 xpair_2x16
It2x16   t2x16 0 5m
Iac2x16  n2x16 p2x16 dc 0 ac 1
Rh2x16   t2x16 h2x16 1e12
Vh2x16   h2x16 0 0

* ------------------------------------------------------------------
* xpair_2x8_w2
* ------------------------------------------------------------------
Vmp2x8_w2  sup mp2x8_w2 0
Vmn2x8_w2  supn mn2x8_w2 0
Lp2x8_w2   mp2x8_w2 p2x8_w2 1
Ln2x8_w2   mn2x8_w2 n2x8_w2 1
Xdut2x8_w2 p2x8_w2 n2x8_w2 t2x8_w2 0 xpair_2x8_w2
It2x8_w2   t2x8_w2 0 5m
Iac2x8_w2  n2x8_w2 p2x8_w2 dc 0 ac 1
Rh2x8_w2   t2x8_w2 h2x8_w2 1e12
Vh2x8_w2   h2x8_w2 0 0

* ------------------------------------------------------------------
* xpair_2x8_l20
* ------------------------------------------------------------------
Vmp2x8_l20  sup mp2x8_l20 0
Vmn2x8_l20  supn mn2x8_l20 0
Lp2x8_l20   mp2x8_l20 p2x8_l20 1
Ln2x8_l20   mn2x8_l20 n2x8_l20 1
Xdut2x8_l20 p2x8_l20 n2x8_l20 t2x8_l20 0 xpair_2x8_l20
It2x8_l20   t2x8_l20 0 2.5m
Iac2x8_l20  n2x8_l20 p2x8_l20 dc 0 ac 1
Rh2x8_l20   t2x8_l20 h2x8_l20 1e12
Vh2x8_l20   h2x8_l20 0 0

* ------------------------------------------------------------------
* xpair_2x16_w15
* ------------------------------------------------------------------
Vmp2x16_w15  sup mp2x16_w15 0
Vmn2x16_w15  supn mn2x16_w15 0
Lp2x16_w15   mp2x16_w15 p2x16_w15 1
Ln2x16_w15   mn2x16_w15 n2x16_w15 1
Xdut2x16_w15 p2x16_w15 n2x16_w15 t2x16_w15 0 xpair_2x16_w15
It2x16_w15   t2x16_w15 0 7.5m
Iac2x16_w15  n2x16_w15 p2x16_w15 dc 0 ac 1
Rh2x16_w15   t2x16_w15 h2x16_w15 1e12
Vh2x16_w15   h2x16_w15 0 0

* ------------------------------------------------------------------
* xpair_2x16_w2
* ------------------------------------------------------------------
Vmp2x16_w2  sup mp2x16_w2 0
Vmn2x16_w2  supn mn2x16_w2 0
Lp2x16_w2   mp2x16_w2 p2x16_w2 1
Ln2x16_w2   mn2x16_w2 n2x16_w2 1
Xdut2x16_w2 p2x16_w2 n2x16_w2 t2x16_w2 0 xpair_2x16_w2
It2x16_w2   t2x16_w2 0 10m
Iac2x16_w2  n2x16_w2 p2x16_w2 dc 0 ac 1
Rh2x16_w2   t2x16_w2 h2x16_w2 1e12
Vh2x16_w2   h2x16_w2 0 0

* ------------------------------------------------------------------
* xpair_2x24_w2
* ------------------------------------------------------------------
Vmp2x24_w2  sup mp2x24_w2 0
Vmn2x24_w2  supn mn2x24_w2 0
Lp2x24_w2   mp2x24_w2 p2x24_w2 1
Ln2x24_w2   mn2x24_w2 n2x24_w2 1
Xdut2x24_w2 p2x24_w2 n2x24_w2 t2x24_w2 0 xpair_2x24_w2
It2x24_w2   t2x24_w2 0 15m
Iac2x24_w2  n2x24_w2 p2x24_w2 dc 0 ac 1
Rh2x24_w2   t2x24_w2 h2x24_w2 1e12
Vh2x24_w2   h2x24_w2 0 0

.control
set num_threads=1

* Operating point and tail voltages
op
foreach size 2x8 2x16 2x8_w2 2x8_l20 2x16_w15 2x16_w2 2x24_w2
  let tail = v(t$size)
  alter vh$size dc = $&tail
end

* Differential impedance at 1 MHz
ac lin 1 1e6 1e6

* With the tail held, a 1 mV step either way on tankn moves only the gate
* of device A and only the drain of device B.
foreach size 2x8 2x16 2x8_w2 2x8_l20 2x16_w15 2x16_w2 2x24_w2
  alter rh$size 1e-3
end
dc vstep -1m 1m 1m

foreach size 2x8 2x16 2x8_w2 2x8_l20 2x16_w15 2x16_w2 2x24_w2
  let r_ac  = real(ac1.v(p$size) - ac1.v(n$size))
  let gm    = (dc1.i(vmp$size)[2] - dc1.i(vmp$size)[0]) / 2m
  let gds   = (dc1.i(vmn$size)[2] - dc1.i(vmn$size)[0]) / 2m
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
