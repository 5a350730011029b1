* capbank device voltages and plate capacitance under full tank swing
* ------------------------------------------------------------------
* swing.sp   Device voltages and plate capacitance at full swing
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------
Vsup sup 0 {vdd}

* Each tank node swings 0.8 V about vdd in antiphase at 10 GHz. The AC
* values of the same sources give the small-signal plate capacitance at
* the same operating point. The code pins are set by alter.

* ------------------------------------------------------------------
* capbank_4b
* ------------------------------------------------------------------
Vtp4  tankp4 0 dc {vdd} ac 0.5  sin({vdd}  0.8 10g)
Vtn4  tankn4 0 dc {vdd} ac -0.5 sin({vdd} -0.8 10g)
Vc40  c40 0 0
Vc41  c41 0 0
Vc42  c42 0 0
Vc43  c43 0 0
Xdut4 tankp4 tankn4 c40 c41 c42 c43 sup 0 capbank_4b

* Unit MIM and unit switch
Vref4 ref4 0 dc 0 ac 1
Xref4 ref4 0 cap_cmim w=3.5u l=3.5u
Vd4   d4 0 0.1
Xsw4  d4 gate 0 0 sg13_lv_nmos w=14u l=0.13u ng=1

* ------------------------------------------------------------------
* capbank_3b
* ------------------------------------------------------------------
Vtp3  tankp3 0 dc {vdd} ac 0.5  sin({vdd}  0.8 10g)
Vtn3  tankn3 0 dc {vdd} ac -0.5 sin({vdd} -0.8 10g)
Vc30  c30 0 0
Vc31  c31 0 0
Vc32  c32 0 0
Xdut3 tankp3 tankn3 c30 c31 c32 sup 0 capbank_3b

* Unit MIM and unit switch
Vref3 ref3 0 dc 0 ac 1
Xref3 ref3 0 cap_cmim w=2.5u l=2.5u
Vd3   d3 0 0.1
Xsw3  d3 gate 0 0 sg13_lv_nmos w=8u l=0.13u ng=1

* ------------------------------------------------------------------
* Gate of the unit switches
* ------------------------------------------------------------------
Vgate gate 0 0

* KLU in place of Sparse, which takes about 2.5 s a time point on the
* extracted banks against 35 ms with KLU.
.option klu

.control
set num_threads=1
set cells  = ( capbank_4b capbank_3b )
set sizes  = ( 4 3 )
set widths = ( 14 8 )
set tops   = ( 15 7 )

* ngspice ends a variable's name at a dot and drops the rest of the
* word, and reads an underscore as part of the name, so inner nets and
* figure names are joined from pieces held in variables.
set pp       = ".pp"
set pn       = ".pn"
set bias     = ".bias"
set mid      = ".vmid"
set code_tag = "_c"
set bit_tag  = "_b"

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
foreach k 1 2
  set n    = $sizes[$k]
  set cell = $cells[$k]
  let id     = -i(vd$n)
  let target = 100n * $widths[$k] / 0.13
  meas dc vth_switch_$cell find v(gate) when id=$&target
  let vth  = vth_switch_$cell
  set vths = ( $vths $&vth )
end
destroy all

* ------------------------------------------------------------------
* Small-signal plate capacitance, every bit off
* ------------------------------------------------------------------
set cunits = ( )
set smalls = ( )
ac lin 1 10g 10g
foreach k 1 2
  set n    = $sizes[$k]
  set cell = $cells[$k]
  let cunit  = imag(-i(vref$n) / v(ref$n)) / (2 * pi * 10g)
  set cunits = ( $cunits $&cunit )
  foreach bit 0 1 2 3
    if $bit < $n
      let plate  = v(xdut$n$pp$bit)
      let weight = 2 ^ $bit * cunit
      let small  = 1e15 * weight * real((v(tankp$n) - plate) / plate)
      echo "c_plate_ss_ff_$cell$bit_tag$bit = $&small"
      set smalls = ( $smalls $&small )
    end
  end
end
destroy all

* ------------------------------------------------------------------
* Full swing at code 0 and at every bit on
* ------------------------------------------------------------------
* The plates start from an operating point within about 2 mV of their
* swinging mean, so 2 ns pass before anything is saved. The last
* nanosecond, ten periods, is measured, and the one before it is only
* compared with it for the drift, which the plate_drift rows hold.
foreach state 0 1
  let level = $rail * $state
  foreach k 1 2
    set n = $sizes[$k]
    foreach bit 0 1 2 3
      if $bit < $n
        alter vc$n$bit dc = $&level
      end
    end
  end

  tran 1p 4n 2n 1p
  linearize
  let omega  = 2 * pi * 10g
  let cosine = cos(omega * time)
  let sine   = sin(omega * time)
  let early  = time lt 3n - 0.5p
  let cycle  = (time ge 3n - 0.5p) * (time lt 4n - 0.5p)

  set index = 0
  foreach k 1 2
    set n    = $sizes[$k]
    set cell = $cells[$k]
    let code = $state * $tops[$k]
    set run  = "$cell$code_tag$&code"

    let vgs_peak = 0
    let vgd_peak = 0
    let vds_peak = 0
    let inverter = 0
    let drift    = 0
    let off_peak = -10
    foreach bit 0 1 2 3
      if $bit < $n
        let gate  = v(c$n$bit)
        let plate = v(xdut$n$pp$bit)
        let other = v(xdut$n$pn$bit)
        let node  = v(xdut$n$bias$bit)
        let vmid  = v(xdut$n$mid)

        * Switch, source on the n plate
        let vgs_peak = larger(vgs_peak, vecmax(abs(gate - other) * cycle))
        let vgd_peak = larger(vgd_peak, vecmax(abs(gate - plate) * cycle))
        let vds_peak = larger(vds_peak, vecmax(abs(plate - other) * cycle))

        * Inverter NMOS, then PMOS
        let inverter = larger(inverter, vecmax(abs(gate) * cycle))
        let inverter = larger(inverter, vecmax(abs(gate - node) * cycle))
        let inverter = larger(inverter, vecmax(abs(node) * cycle))
        let inverter = larger(inverter, vecmax(abs(gate - vmid) * cycle))
        let inverter = larger(inverter, vecmax(abs(node - vmid) * cycle))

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
          let tank      = v(tankp$n)
          let tank_cos  = average(tank * cosine, cycle)
          let tank_sin  = average(tank * sine, cycle)
          let plate_cos = average(plate * cosine, cycle)
          let plate_sin = average(plate * sine, cycle)
          let across    = (tank_cos - plate_cos) * plate_cos + (tank_sin - plate_sin) * plate_sin
          let ratio     = across / (plate_cos ^ 2 + plate_sin ^ 2)
          let large     = 1e15 * 2 ^ $bit * $cunits[$k] * ratio
          echo "c_plate_ls_ff_$cell$bit_tag$bit = $&large"

          * Large against small signal, in the order the AC stored them
          let next   = $index + 1
          set index  = "$&next"
          let change = 100 * ($&large / $smalls[$index] - 1)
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
