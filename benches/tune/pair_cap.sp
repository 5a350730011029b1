* xpair_2x16 differential admittance at 10 GHz at the VCO's tail current
* ------------------------------------------------------------------
* pair_cap.sp   Small-signal capacitance of the VCO pair
* ------------------------------------------------------------------

* The capacitance is taken at the DC point, with both tank nodes at vdd.
* It leaves out the change of the pair's capacitance over a large swing.

* ------------------------------------------------------------------
* Tank nodes and tail
* ------------------------------------------------------------------
Vtp   tankp 0 dc {vdd} ac 0.5
Vtn   tankn 0 dc {vdd} ac -0.5
Itail tail  0 2.75m

Xdut tankp tankn tail 0 xpair_2x16

.control
set num_threads=1
set numdgt=8

ac lin 1 10g 10g
let omega = 2 * pi * 10g

* Differential admittance
let y = -i(vtp) / (v(tankp) - v(tankn))
let cdiff_ff_pair = 1e15 * imag(y) / omega
let gdiff_ms_pair = 1e3 * real(y)
print cdiff_ff_pair gdiff_ms_pair

destroy all
.endc
.end
