* xpair differential admittance at 10 GHz over the tail current
* ------------------------------------------------------------------
* pair_cap.sp   Small-signal admittance of the VCO pair candidates
* ------------------------------------------------------------------

* The admittance is taken at the DC point, with both tank nodes at vdd.
* It leaves out the change of the pair's capacitance over a large swing.
* Each cell has its own tank sources and an ideal tail current source,
* which the control block steps through the currents.

* ------------------------------------------------------------------
* xpair_2x16
* ------------------------------------------------------------------
Vtp_xpair_2x16 tp_xpair_2x16 0 dc {vdd} ac 0.5
Vtn_xpair_2x16 tn_xpair_2x16 0 dc {vdd} ac -0.5
It_xpair_2x16  t_xpair_2x16  0 2.5m
Xdut_xpair_2x16 tp_xpair_2x16 tn_xpair_2x16 t_xpair_2x16 0 xpair_2x16

* ------------------------------------------------------------------
* xpair_2x8_w2
* ------------------------------------------------------------------
Vtp_xpair_2x8_w2 tp_xpair_2x8_w2 0 dc {vdd} ac 0.5
Vtn_xpair_2x8_w2 tn_xpair_2x8_w2 0 dc {vdd} ac -0.5
It_xpair_2x8_w2  t_xpair_2x8_w2  0 2.5m
Xdut_xpair_2x8_w2 tp_xpair_2x8_w2 tn_xpair_2x8_w2 t_xpair_2x8_w2 0 xpair_2x8_w2

* ------------------------------------------------------------------
* xpair_2x16_w15
* ------------------------------------------------------------------
Vtp_xpair_2x16_w15 tp_xpair_2x16_w15 0 dc {vdd} ac 0.5
Vtn_xpair_2x16_w15 tn_xpair_2x16_w15 0 dc {vdd} ac -0.5
It_xpair_2x16_w15  t_xpair_2x16_w15  0 2.5m
Xdut_xpair_2x16_w15 tp_xpair_2x16_w15 tn_xpair_2x16_w15 t_xpair_2x16_w15 0 xpair_2x16_w15

* ------------------------------------------------------------------
* xpair_2x16_w2
* ------------------------------------------------------------------
Vtp_xpair_2x16_w2 tp_xpair_2x16_w2 0 dc {vdd} ac 0.5
Vtn_xpair_2x16_w2 tn_xpair_2x16_w2 0 dc {vdd} ac -0.5
It_xpair_2x16_w2  t_xpair_2x16_w2  0 2.5m
Xdut_xpair_2x16_w2 tp_xpair_2x16_w2 tn_xpair_2x16_w2 t_xpair_2x16_w2 0 xpair_2x16_w2

* ------------------------------------------------------------------
* xpair_2x24_w2
* ------------------------------------------------------------------
Vtp_xpair_2x24_w2 tp_xpair_2x24_w2 0 dc {vdd} ac 0.5
Vtn_xpair_2x24_w2 tn_xpair_2x24_w2 0 dc {vdd} ac -0.5
It_xpair_2x24_w2  t_xpair_2x24_w2  0 2.5m
Xdut_xpair_2x24_w2 tp_xpair_2x24_w2 tn_xpair_2x24_w2 t_xpair_2x24_w2 0 xpair_2x24_w2

.control
set num_threads=1
set numdgt=8
set cells = ( xpair_2x16 xpair_2x8_w2 xpair_2x16_w15 xpair_2x16_w2 xpair_2x24_w2 )

foreach current 500 1000 1500 2000 2500 3000 3500 4000
  let amps = $current * 1e-6
  foreach cell $cells
    alter it_$cell dc = $&amps
  end

  * Tail voltages
  op
  foreach cell $cells
    let vtail_v_{$cell}_i$current = v(t_$cell)
    print vtail_v_{$cell}_i$current
  end

  * Differential admittance
  ac lin 1 10g 10g
  let omega = 2 * pi * 10g
  foreach cell $cells
    let y = -i(vtp_$cell) / (v(tp_$cell) - v(tn_$cell))
    let cdiff_ff_{$cell}_i$current = 1e15 * imag(y) / omega
    let gdiff_ms_{$cell}_i$current = 1e3 * real(y)
    print cdiff_ff_{$cell}_i$current gdiff_ms_{$cell}_i$current
  end

  destroy all
end
.endc
.end
