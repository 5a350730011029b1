* capbank device voltages and plate capacitance under full tank swing
* ------------------------------------------------------------------
* swing.sp   Device voltages and plate capacitance at full swing
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply and swing
* ------------------------------------------------------------------
Vsup sup 0 {vdd}
.param swing = 0.95

* Each tank node swings 0.95 V about vdd in antiphase at 10 GHz, the
* 0.85 V that the design review (U6) expects at the fast corner plus
* 10 %, rounded up. The AC values of the same sources give the
* small-signal plate capacitance at the same operating point. The code
* pins are set by alter.

* ------------------------------------------------------------------
* capbank_4b_m35
* ------------------------------------------------------------------
Vtp1  tankp1 0 dc {vdd} ac 0.5  sin({vdd} {swing} 10g)
Vtn1  tankn1 0 dc {vdd} ac -0.5 sin({vdd} {-swing} 10g)
Vc10  c10 0 0
Vc11  c11 0 0
Vc12  c12 0 0
Vc13  c13 0 0
Xdut1 tankp1 tankn1 c10 c11 c12 c13 sup 0 capbank_4b_m35

* Unit MIM and unit switch
Vref1 ref1 0 dc 0 ac 1
Xref1 ref1 0 cap_cmim w=3.5u l=3.5u
Vd1   d1 0 0.1
Xsw1  d1 gate 0 0 sg13_lv_nmos w=13u l=0.13u ng=1

* ------------------------------------------------------------------
* capbank_4b_m45
* ------------------------------------------------------------------
Vtp2  tankp2 0 dc {vdd} ac 0.5  sin({vdd} {swing} 10g)
Vtn2  tankn2 0 dc {vdd} ac -0.5 sin({vdd} {-swing} 10g)
Vc20  c20 0 0
Vc21  c21 0 0
Vc22  c22 0 0
Vc23  c23 0 0
Xdut2 tankp2 tankn2 c20 c21 c22 c23 sup 0 capbank_4b_m45

* Unit MIM and unit switch
Vref2 ref2 0 dc 0 ac 1
Xref2 ref2 0 cap_cmim w=4.5u l=4.5u
Vd2   d2 0 0.1
Xsw2  d2 gate 0 0 sg13_lv_nmos w=22u l=0.13u ng=1

* ------------------------------------------------------------------
* capbank_3b_m35
* ------------------------------------------------------------------
Vtp3  tankp3 0 dc {vdd} ac 0.5  sin({vdd} {swing} 10g)
Vtn3  tankn3 0 dc {vdd} ac -0.5 sin({vdd} {-swing} 10g)
Vc30  c30 0 0
Vc31  c31 0 0
Vc32  c32 0 0
Xdut3 tankp3 tankn3 c30 c31 c32 sup 0 capbank_3b_m35

* Unit MIM and unit switch
Vref3 ref3 0 dc 0 ac 1
Xref3 ref3 0 cap_cmim w=3.5u l=3.5u
Vd3   d3 0 0.1
Xsw3  d3 gate 0 0 sg13_lv_nmos w=13u l=0.13u ng=1

* ------------------------------------------------------------------
* Gate of the unit switches
* ------------------------------------------------------------------
Vgate gate 0 0

* KLU in place of Sparse, which takes about 2.5 s a time point on the
* extracted banks against 35 ms with KLU.
.option klu

.control
set num_threads=1
set cells  = ( capbank_4b_m35 capbank_4b_m45 capbank_3b_m35 )
set sizes  = ( 4 4 3 )
set widths = ( 13 22 13 )
set tops   = ( 15 15 7 )

* ngspice ends a variable's name at a dot and drops the rest of the
* word, and reads an underscore as part of the name, so inner nets and
* figure names are joined from pieces held in variables.
set pp        = ".pp"
set pn        = ".pn"
set bias      = ".bias"
set mid       = ".vmid"
set slice_tag = "_"
set code_tag  = "_c"
set bit_tag   = "_b"

define larger(a, b)        (a + b + abs(a - b)) / 2
define lower(a, b)         (a + b - abs(a - b)) / 2
define average(x, window)  mean(x * window) / mean(window)

* Code level
op
let rail = v(sup)
set rail = "$&rail"
destroy all

* ------------------------------------------------------------------
* Switch thresholds, Vgs at 100 nA W/L and Vds 0.1 V
* ------------------------------------------------------------------
set vths = ( )
dc vgate 0.1 0.8 2m
foreach k 1 2 3
  set cell = $cells[$k]
  let id     = -i(vd$k)
  let target = 100n * $widths[$k] / 0.13
  meas dc vth_switch_$cell find v(gate) when id=$&target
  let vth  = vth_switch_$cell
  set vths = ( $vths $&vth )
end
destroy all

* ------------------------------------------------------------------
* Small-signal plate capacitance, every bit off
* ------------------------------------------------------------------
* Each bit's figure is the sum over its slices of one unit MIM times
* the MIM's voltage over the plate's, and is stored in bit order.
set cunits = ( )
set smalls = ( )
ac lin 1 10g 10g
foreach k 1 2 3
  set cell = $cells[$k]
  let cunit  = imag(-i(vref$k) / v(ref$k)) / (2 * pi * 10g)
  set cunits = ( $cunits $&cunit )
  foreach bit 0 1 2 3
    if $bit < $sizes[$k]
      let slices = 2 ^ $bit
      let share  = 0
      foreach slice 0 1 2 3 4 5 6 7
        if $slice < slices
          let plate = v(xdut$k$pp$bit$slice_tag$slice)
          let share = share + real((v(tankp$k) - plate) / plate)
        end
      end
      let small = 1e15 * cunit * share
      echo "c_plate_ss_ff_$cell$bit_tag$bit = $&small"
      set smalls = ( $smalls $&small )
    end
  end
end
destroy all

* ------------------------------------------------------------------
* Full swing at code 0 and at every bit on
* ------------------------------------------------------------------
* Only the nets read below are saved, so the plots stay small.
foreach k 1 2 3
  save tankp$k xdut$k$mid
  foreach bit 0 1 2 3
    if $bit < $sizes[$k]
      save c$k$bit xdut$k$bias$bit
      let slices = 2 ^ $bit
      foreach slice 0 1 2 3 4 5 6 7
        if $slice < slices
          save xdut$k$pp$bit$slice_tag$slice xdut$k$pn$bit$slice_tag$slice
        end
      end
    end
  end
end

* At code 0 the plates start from an operating point within about 2 mV
* of their swinging mean, so 2 ns pass before anything is saved. With
* every bit on they sit at vss through the switches from the start, so
* that run is 2 ns long. The last nanosecond, ten periods, is measured,
* and the one before it is only compared with it for the drift, which
* the plate_drift rows hold. Against a 1 ps step the 2 ps step moved
* no figure by more than 2.7 mV or 0.004 % at tt, slow and fast.
foreach state 0 1
  let level = $rail * $state
  foreach k 1 2 3
    foreach bit 0 1 2 3
      if $bit < $sizes[$k]
        alter vc$k$bit dc = $&level
      end
    end
  end

  if $state = 0
    set stop = 4n
  else
    set stop = 2n
  end
  let start = $stop - 2n
  tran 2p $stop $&start 2p
  linearize
  let omega  = 2 * pi * 10g
  let cosine = cos(omega * time)
  let sine   = sin(omega * time)
  let early  = time lt $stop - 1n - 0.5p
  let cycle  = (time ge $stop - 1n - 0.5p) * (time lt $stop - 0.5p)

  set index = 0
  foreach k 1 2 3
    set cell = $cells[$k]
    let code = $state * $tops[$k]
    set run  = "$cell$code_tag$&code"
    let vmid = v(xdut$k$mid)

    * Tank fundamental
    let tank     = v(tankp$k)
    let tank_cos = average(tank * cosine, cycle)
    let tank_sin = average(tank * sine, cycle)

    let vgs_peak = 0
    let vgd_peak = 0
    let vds_peak = 0
    let inverter = 0
    let drift    = 0
    let off_peak = -10
    foreach bit 0 1 2 3
      if $bit < $sizes[$k]
        let gate = v(c$k$bit)
        let node = v(xdut$k$bias$bit)

        * Inverter NMOS, then PMOS
        let inverter = larger(inverter, vecmax(abs(gate) * cycle))
        let inverter = larger(inverter, vecmax(abs(gate - node) * cycle))
        let inverter = larger(inverter, vecmax(abs(node) * cycle))
        let inverter = larger(inverter, vecmax(abs(gate - vmid) * cycle))
        let inverter = larger(inverter, vecmax(abs(node - vmid) * cycle))

        let slices = 2 ^ $bit
        let share  = 0
        foreach slice 0 1 2 3 4 5 6 7
          if $slice < slices
            let plate = v(xdut$k$pp$bit$slice_tag$slice)
            let other = v(xdut$k$pn$bit$slice_tag$slice)

            * Switch, source on the n plate
            let vgs_peak = larger(vgs_peak, vecmax(abs(gate - other) * cycle))
            let vgd_peak = larger(vgd_peak, vecmax(abs(gate - plate) * cycle))
            let vds_peak = larger(vds_peak, vecmax(abs(plate - other) * cycle))

            * Plate DC, last nanosecond against the one before
            let drift = larger(drift, abs(average(plate, early) - average(plate, cycle)))
            let drift = larger(drift, abs(average(other, early) - average(other, cycle)))

            * Off switch, source on the lower plate
            * The window is shifted up by 10 V before masking, so a peak
            * below zero is kept.
            let off_vgs  = gate - lower(plate, other)
            let off_peak = larger(off_peak, vecmax((off_vgs + 10) * cycle) - 10)

            * Large-signal plate capacitance from the fundamentals
            if $state = 0
              let plate_cos = average(plate * cosine, cycle)
              let plate_sin = average(plate * sine, cycle)
              let across    = (tank_cos - plate_cos) * plate_cos + (tank_sin - plate_sin) * plate_sin
              let share     = share + across / (plate_cos ^ 2 + plate_sin ^ 2)
            end
          end
        end

        * Large against small signal, in the order the AC stored them
        if $state = 0
          let large  = 1e15 * $cunits[$k] * share
          let next   = $index + 1
          set index  = "$&next"
          let change = 100 * (large / $smalls[$index] - 1)
          echo "c_plate_ls_ff_$cell$bit_tag$bit = $&large"
          echo "c_plate_change_pct_$cell$bit_tag$bit = $&change"
        end
      end
    end

    let worst    = larger(larger(vgs_peak, vgd_peak), larger(vds_peak, inverter))
    let drift_mv = 1000 * drift
    echo "vgs_switch_max_$run = $&vgs_peak"
    echo "vgd_switch_max_$run = $&vgd_peak"
    echo "vds_switch_max_$run = $&vds_peak"
    echo "vdev_inverter_max_$run = $&inverter"
    echo "vdev_max_$run = $&worst"
    echo "plate_drift_mv_$run = $&drift_mv"
    if $state = 0
      let margin = $vths[$k] - off_peak
      echo "vgs_off_peak_$cell = $&off_peak"
      echo "vgs_off_margin_$cell = $&margin"
    end
  end
  destroy all
end
.endc
.end
