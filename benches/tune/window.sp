* Study oscillator: device voltages and swing against tail current
* ------------------------------------------------------------------
* window.sp   Tail-current window of the study oscillator
* ------------------------------------------------------------------

* This deck is a study bench, not a signed-off block. The tail source
* and the coupling, bias and buffer elements are ideal, while the pair,
* bank, varactor and coil are the extracted cells (the coil on its own
* netlist).

* ------------------------------------------------------------------
* Study choices
* ------------------------------------------------------------------

* Pair under study
.subckt study_pair tankp tankn tail vss
Xcell tankp tankn tail vss xpair_2x8_w2
.ends study_pair

* Bank code of capbank_4b_m35, its pins at 0 or vdd
* The window is run at codes 0 and 15, each as its own run:
* signoff sim signoff/tune.toml tune_window --at code=15 ...
.param code     = 0

* Varactor coupling per instance and side, bias resistors and gate level
.param cc_seg   = 250f
.param rbias    = 50k
.param vgate    = {0.25 * vdd}

* Buffer input, differential
.param cbuf     = 10f

* Tail currents: first, step and count, 0.5 mA to 4.0 mA
.param ifirst   = 0.5m
.param istep    = 0.5m
.param icount   = 8

* VCTRL ends
.param vlo      = 0.2
.param vhi      = 1.0

* Transient and the window read at its end
* At fast and VCTRL 0.2 V, at 2.0 mA and at 3.0 mA, 15 ns at a 0.5 ps
* step gave the same swing and device voltages within 0.01 % and
* frequencies 0.02 % higher, at three times the run time.
.param tstop    = 10n
.param maxstep  = 1p
.param tread    = 3n

* A run counts as oscillating with at least this zero-to-peak swing on
* tankp and this many zero crossings of tankp - tankn in the window.
.param swing_min = 20m
.param cross_min = 10

* Values read by the control section
.csparam ifirst    = {ifirst}
.csparam istep     = {istep}
.csparam icount    = {icount}
.csparam vlo       = {vlo}
.csparam vhi       = {vhi}
.csparam tstop     = {tstop}
.csparam maxstep   = {maxstep}
.csparam tread     = {tread}
.csparam swing_min = {swing_min}
.csparam cross_min = {cross_min}
.csparam vdd       = {vdd}

* ------------------------------------------------------------------
* Supply and coil
* ------------------------------------------------------------------
Vsup   sup   0     {vdd}
Xcoil  tankp tankn sup 0 spiral_pgs_vco

* The symmetric tank would rest at its DC point, so a 20 ps pulse of
* 1 mA into tankp starts it the same way at every run.
Ikick  tankn tankp pulse(0 1m 10p 5p 5p 20p 1)

* ------------------------------------------------------------------
* Bank and buffer input
* ------------------------------------------------------------------
Vc0    c0    0     {vdd * (code - 2 * floor(code / 2))}
Vc1    c1    0     {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vc2    c2    0     {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vc3    c3    0     {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Xbank  tankp tankn c0 c1 c2 c3 sup 0 capbank_4b_m35

Cbuf   tankp tankn {cbuf}

* ------------------------------------------------------------------
* Pair and tail
* ------------------------------------------------------------------
Xpair  tankp tankn tail 0 study_pair
Itail  tail  0     {ifirst}

* ------------------------------------------------------------------
* Varactor rows
* ------------------------------------------------------------------
Vctrl  vctrl 0 {vlo}
Vgate  bias  0     {vgate}
Xvar0  g1_0 g2_0 vctrl 0 varpair_s1_n8
Xvar1  g1_1 g2_1 vctrl 0 varpair_s1_n8
Xvar2  g1_2 g2_2 vctrl 0 varpair_s1_n8
Xvar3  g1_3 g2_3 vctrl 0 varpair_s1_n8

Cp0    tankp g1_0  {cc_seg}
Cn0    tankn g2_0  {cc_seg}
Rp0    g1_0  bias  {rbias}
Rn0    g2_0  bias  {rbias}
Cp1    tankp g1_1  {cc_seg}
Cn1    tankn g2_1  {cc_seg}
Rp1    g1_1  bias  {rbias}
Rn1    g2_1  bias  {rbias}
Cp2    tankp g1_2  {cc_seg}
Cn2    tankn g2_2  {cc_seg}
Rp2    g1_2  bias  {rbias}
Rn2    g2_2  bias  {rbias}
Cp3    tankp g1_3  {cc_seg}
Cn3    tankn g2_3  {cc_seg}
Rp3    g1_3  bias  {rbias}
Rn3    g2_3  bias  {rbias}

* KLU in place of Sparse, as on the bank's own benches
.option klu

.control
set num_threads=1
set numdgt=8
option noinit

* ngspice reads an underscore after a variable as part of its name, so
* figure names are joined from pieces held in variables.
set level_tag = "_v"

define larger(a, b) 0.5 * (a + b + abs(a - b))

let stop  = tstop
let step  = maxstep
let start = tstop - tread

foreach side lo hi
  let level      = v$side
  let millivolts = floor(1e3 * level + 0.5)
  set level_name = "$&millivolts"
  if millivolts < 1000
    set level_name = "0$level_name"
  end
  if millivolts < 100
    set level_name = "0$level_name"
  end

  * The loop counter is made while the const plot is current, because
  * destroy all at the end of each run removes the transient plot and
  * every vector made in it.
  let index = 0
  while index < icount
    let amps       = ifirst + index * istep
    let microamps  = floor(1e6 * amps + 0.5)
    let index      = index + 1
    set current_name = "$&microamps"
    if microamps < 1000
      set current_name = "0$current_name"
    end
    set point = "i$current_name$level_tag$level_name"

    * The circuit is read afresh before each run, because a transient's
    * operating point started from the last run's end state converged
    * with the tank at about 68 V and the varactor gates at -56 V. Reset
    * also drops the save list, so it is given again. Only the pair's
    * ports are kept, as the extracted bank holds thousands of nodes.
    reset
    save tankp tankn tail
    alter vctrl dc = $&level
    alter itail dc = $&amps
    tran $&step $&stop 0 $&step

    * Operating point on the supply, or no device voltage is printed and
    * the point counts as missing
    let offset  = abs(v(tankp)[0] - vdd) + abs(v(tankn)[0] - vdd)
    let dc_good = offset lt 0.05

    * Window at the end of the run
    let last   = length(time) - 1
    let before = last - 1
    let inside = time ge start
    let vp     = v(tankp)
    let vn     = v(tankn)
    let vt     = v(tail)
    let vd     = vp - vn

    * Peak device voltages of both transistors
    * Read at the pair's ports, so the wiring drops inside the extracted
    * cell are left out.
    let vgs_a = abs(vn - vt) * inside
    let vgs_b = abs(vp - vt) * inside
    let vgd_a = abs(vn - vp) * inside
    let vgd_b = abs(vp - vn) * inside
    let vds_a = abs(vp - vt) * inside
    let vds_b = abs(vn - vt) * inside
    let vgs_max_v_$point  = larger(vecmax(vgs_a), vecmax(vgs_b))
    let vgd_max_v_$point  = larger(vecmax(vgd_a), vecmax(vgd_b))
    let vds_max_v_$point  = larger(vecmax(vds_a), vecmax(vds_b))
    let vdev_max_v_$point = larger(larger(vgs_max_v_$point, vgd_max_v_$point), vds_max_v_$point)

    * Swing of tankp, (max - min) / 2
    let crest  = vecmax(vp * inside - (1 - inside) * 1e3)
    let trough = vecmin(vp * inside + (1 - inside) * 1e3)
    let swing  = 0.5 * (crest - trough)

    * Zero crossings of the differential voltage
    * Intervals without a sign change get a unit denominator, so the
    * interpolation never divides by zero. Their times are masked out.
    let t0     = time[0,$&before]
    let t1     = time[1,$&last]
    let vd0    = vd[0,$&before]
    let vd1    = vd[1,$&last]
    let change = abs((vd1 gt 0) - (vd0 gt 0))
    let slope  = change * (vd1 - vd0) + (1 - change)
    let cross  = t0 - vd0 * (t1 - t0) / slope
    let window = change * (cross ge start)
    let count  = mean(window) * length(window)

    * A run that did not start prints a swing of 0 and a frequency of 0,
    * which fails any band row.
    let f_ghz_$point    = 0
    let swing_mv_$point = 0
    if (swing ge swing_min) & (count ge cross_min)
      let first = vecmin(cross * window + (1 - window) * stop)
      let final = vecmax(cross * window)
      let f_ghz_$point    = 1e-9 * (count - 1) / (2 * (final - first))
      let swing_mv_$point = 1e3 * swing
    end

    * Differential swing, last third of the window against the third before
    let late   = time ge (stop - tread / 3)
    let early  = (time ge (stop - 2 * tread / 3)) * (1 - late)
    let span_late  = vecmax(vd * late - (1 - late) * 1e3) - vecmin(vd * late + (1 - late) * 1e3)
    let span_early = vecmax(vd * early - (1 - early) * 1e3) - vecmin(vd * early + (1 - early) * 1e3)
    let settle_pct_$point = 100 * abs(span_late - span_early) / (span_early + 1e-6)

    print swing_mv_$point f_ghz_$point
    if dc_good
      print vgs_max_v_$point vgd_max_v_$point vds_max_v_$point vdev_max_v_$point
      print settle_pct_$point
    else
      echo run $point started from a DC point off the supply
    end
    destroy all
  end
end
.endc
.end
