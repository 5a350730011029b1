* Study oscillator: xpair_2x8_w2, four varpair_s1_n8 and an ideal tank
* ------------------------------------------------------------------
* osc.sp   Study oscillator for the tuning-study cross-check
* ------------------------------------------------------------------

* This deck checks the tuning study and is not a signed-off block, so
* the tail source, coil, loss, fixed capacitance and coupling are ideal
* elements. Only the pair and the varactor are cells.

* ------------------------------------------------------------------
* Study parameters
* ------------------------------------------------------------------

* Bank code and fixed capacitance in fF
* cbank is capbank_4b_m35 at code 8 at tt. cest holds the buffer input
* (10), the wiring (10) and the coil's own 8.88 fF at 0.783 nH.
.param code    = 8
.param cbank   = 155.81
.param cest    = 28.88

* Coil in nH, and its loss for the coil's Q at tt at 10 GHz
.param lnh     = 0.783
.param qtank   = 13.45
.param omega   = 6.28318531e10
.param rloss   = {qtank * omega * lnh * 1e-9}

* Tail at code 8, mirror_2x60 at tt and 8 steps of 40 uA
.param itail   = 3.249m

* Varactor coupling per instance and side, and gate level
.param cc_seg  = 250f
.param vgate   = {0.25 * vdd}

* Control levels and transient
.param vlo     = 0.4
.param vhi     = 0.6
.param tstop   = 15n
.param maxstep = 0.5p

* Values read by the control section
.csparam code    = {code}
.csparam cfixed  = {cbank + cest}
.csparam itail   = {itail}
.csparam lnh     = {lnh}
.csparam vlo     = {vlo}
.csparam vhi     = {vhi}
.csparam tstop   = {tstop}
.csparam maxstep = {maxstep}

* ------------------------------------------------------------------
* Supply and tank
* ------------------------------------------------------------------
Vsup   sup   0     {vdd}
Lp     sup   tankp {0.5e-9 * lnh}
Ln     sup   tankn {0.5e-9 * lnh}
Rloss  tankp tankn {rloss}
Cfixed tankp tankn {1e-15 * (cbank + cest)}

* The symmetric tank would rest at its DC point, so a 20 ps pulse of
* 1 mA into tankp starts it the same way at every run.
Ikick  tankn tankp pulse(0 1m 10p 5p 5p 20p 1)

* ------------------------------------------------------------------
* Pair and tail
* ------------------------------------------------------------------
Xpair  tankp tankn tail 0 xpair_2x8_w2
Itail  tail  0     {itail}

* ------------------------------------------------------------------
* Varactor segments
* ------------------------------------------------------------------
Vctrl  vctrl 0 {vlo}
Vgate  bias  0     {vgate}
Xvar0  g1_0 g2_0 vctrl 0 varpair_s1_n8
Xvar1  g1_1 g2_1 vctrl 0 varpair_s1_n8
Xvar2  g1_2 g2_2 vctrl 0 varpair_s1_n8
Xvar3  g1_3 g2_3 vctrl 0 varpair_s1_n8

Cp0    tankp g1_0  {cc_seg}
Cn0    tankn g2_0  {cc_seg}
Rp0    g1_0  bias  50k
Rn0    g2_0  bias  50k
Cp1    tankp g1_1  {cc_seg}
Cn1    tankn g2_1  {cc_seg}
Rp1    g1_1  bias  50k
Rn1    g2_1  bias  50k
Cp2    tankp g1_2  {cc_seg}
Cn2    tankn g2_2  {cc_seg}
Rp2    g1_2  bias  50k
Rn2    g2_2  bias  50k
Cp3    tankp g1_3  {cc_seg}
Cn3    tankn g2_3  {cc_seg}
Rp3    g1_3  bias  50k
Rn3    g2_3  bias  50k

.control
set num_threads=1
set numdgt=8
option noinit

* Study settings
let osc_code       = code
let osc_cfixed_ff  = cfixed
let osc_l_nh       = lnh
let osc_vctrl_lo_v = vlo
let osc_vctrl_hi_v = vhi
let osc_itail_ma   = 1e3 * itail
print osc_code osc_cfixed_ff osc_l_nh osc_vctrl_lo_v osc_vctrl_hi_v osc_itail_ma

let stop  = tstop
let step  = maxstep
let start = tstop - 3n

* Each run starts from a fresh operating point, because a second tran
* in one session can start from the first one's last state.
foreach side lo hi
  let level = v$side
  reset
  alter vctrl dc = $&level
  tran $&step $&stop 0 $&step

  * Intervals of the time axis
  let last   = length(time) - 1
  let before = last - 1
  let t0     = time[0,$&before]
  let t1     = time[1,$&last]

  * Zero crossings of the differential voltage
  * Intervals without a sign change get a unit denominator, so the
  * interpolation never divides by zero. Their times are masked out.
  let vd        = v(tankp) - v(tankn)
  let vd0       = vd[0,$&before]
  let vd1       = vd[1,$&last]
  let change    = abs((vd1 gt 0) - (vd0 gt 0))
  let slope     = change * (vd1 - vd0) + (1 - change)
  let cross     = t0 - vd0 * (t1 - t0) / slope
  let window    = change * (cross ge start)
  let count     = mean(window) * length(window)
  let first     = vecmin(cross * window + (1 - window))
  let final     = vecmax(cross * window)
  let frequency = (count - 1) / (2 * (final - first))
  let osc_f_ghz_$side = 1e-9 * frequency

  * Crest of tankp over its mean
  * The mean is taken over whole periods up to the stop time, because a
  * part period left in the window would shift it by a few mV.
  let periods  = floor((stop - start) * frequency)
  let begin    = stop - periods / frequency
  let inside   = t0 ge begin
  let vp0      = v(tankp)[0,$&before]
  let vp1      = v(tankp)[1,$&last]
  let area     = mean(0.5 * (vp0 + vp1) * (t1 - t0) * inside) * length(inside)
  let duration = mean((t1 - t0) * inside) * length(inside)
  let centre   = area / duration
  let inside   = t0 ge start
  let crest    = vecmax(vp1 * inside - (1 - inside) * 1e3)
  let osc_amp_se_mv_$side = 1e3 * (crest - centre)

  * Differential swing, last 2 ns against the 2 ns before
  let late        = time ge (stop - 2n)
  let early       = (time ge (stop - 4n)) * (1 - late)
  let swing_late  = vecmax(vd * late - (1 - late) * 1e3) - vecmin(vd * late + (1 - late) * 1e3)
  let swing_early = vecmax(vd * early - (1 - early) * 1e3) - vecmin(vd * early + (1 - early) * 1e3)
  let osc_settle_pct_$side = 100 * abs(swing_late / swing_early - 1)

  print osc_f_ghz_$side osc_amp_se_mv_$side osc_settle_pct_$side
  set plot_$side = $curplot
end

* Both transient plots are kept, because a frequency carried over in a
* variable would keep only six digits.
let osc_kvco_mhz_v = 1e3 * ({$plot_hi}.osc_f_ghz_hi - {$plot_lo}.osc_f_ghz_lo) / (vhi - vlo)
print osc_kvco_mhz_v
.endc
.end
