* Start-up margin of the whole VCO tank at 10 GHz
* ------------------------------------------------------------------
* startup.sp   Pair against tank conductance at 10 GHz
* ------------------------------------------------------------------

* This deck is a study bench, not a signed-off block. The bias source,
* the coupling and bias parts of the varactor and the buffer load are
* ideal elements. The pair, mirror, bank, varactor and coil are cells.

* ------------------------------------------------------------------
* Study parts
* ------------------------------------------------------------------
* The cell names and values of the search's chosen design go here and
* nowhere else. The bank's code pins and the varactor's segment pins
* follow the cells below.

* Reference current, varactor coupling and bias, buffer input
.param ibias   = 100u
.param cc_seg  = 250f
.param rg_seg  = 50k
.param vgate   = {0.25 * vdd}
.param cbuf    = 10f

* Tail added per code step, for the tail trimmed by the coarse code
.param trim    = 40u

* Bank size, codes, control levels and frequency
.param bits    = 4
.param code_hi = 15
.param code_lo = 0
.param vlo     = 0.2
.param vhi     = 1.0
.param fosc    = 10g

* Pair and its gain twin, tail mirror, bank and coil
* The coil is the drawn spiral_pgs_vco, 0.772 nH, the coil of the
* chosen family nearest the study's 0.783 nH.
Xpair  pairp pairn tail 0 xpair_2x8_w2
Xtwin  twp twn twtail 0 xpair_2x8_w2
Xtail  ref tailm 0 mirror_2x60
Xbank  tankp tankn code0 code1 code2 code3 sup 0 capbank_4b_m35
Xcoil  tankp tankn sup 0 spiral_pgs_vco

* Values read by the control section
.csparam bits    = {bits}
.csparam code_hi = {code_hi}
.csparam code_lo = {code_lo}
.csparam vlo     = {vlo}
.csparam vhi     = {vhi}
.csparam fosc    = {fosc}
.csparam rail    = {vdd}

* ------------------------------------------------------------------
* Supply, bias and code pins
* ------------------------------------------------------------------
Vsup   sup   0     {vdd}
Ibias  sup   ref   {ibias}
Vctrl  vctrl 0     {vlo}

Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0

* ------------------------------------------------------------------
* Pair and tail ammeters
* ------------------------------------------------------------------
Vpairp tankp pairp 0
Vpairn tankn pairn 0
Vtail  tail  tailm 0

* The code-switched branches of the trimmed tail are not drawn yet, so
* an ideal source beside the mirror stands for them at the worst code.
Itrim  tailm 0     {trim * code_hi}

* ------------------------------------------------------------------
* Varactor coupling and bias
* ------------------------------------------------------------------
Vgate  bias  0     {vgate}

Xvar0  g1_0 g2_0 vctrl 0 varpair_s1_n8
Xvar1  g1_1 g2_1 vctrl 0 varpair_s1_n8
Xvar2  g1_2 g2_2 vctrl 0 varpair_s1_n8
Xvar3  g1_3 g2_3 vctrl 0 varpair_s1_n8

Cp0    tankp g1_0  {cc_seg}
Cn0    tankn g2_0  {cc_seg}
Rp0    g1_0  bias  {rg_seg}
Rn0    g2_0  bias  {rg_seg}
Cp1    tankp g1_1  {cc_seg}
Cn1    tankn g2_1  {cc_seg}
Rp1    g1_1  bias  {rg_seg}
Rn1    g2_1  bias  {rg_seg}
Cp2    tankp g1_2  {cc_seg}
Cn2    tankn g2_2  {cc_seg}
Rp2    g1_2  bias  {rg_seg}
Rn2    g2_2  bias  {rg_seg}
Cp3    tankp g1_3  {cc_seg}
Cn3    tankn g2_3  {cc_seg}
Rp3    g1_3  bias  {rg_seg}
Rn3    g2_3  bias  {rg_seg}

* ------------------------------------------------------------------
* Buffer input and drive
* ------------------------------------------------------------------
Cbuf   tankp tankn {cbuf}

* A floating 1 A source drives tankp against tankn, so the drive is
* antisymmetric and adds nothing to the DC point.
Idrive tankn tankp dc 0 ac 1

* ------------------------------------------------------------------
* Gain twin of the pair
* ------------------------------------------------------------------
* The twin is set to the pair's DC drain and tail voltages after the
* operating point. A 1 mV step either way on twn then moves only the
* gate of device A and the drain of device B, as in the nres bench.
Vtwin  twsup  0      {vdd}
Vstep  twstep twsup  0
Vtwp   twsup  twp    0
Vtwn   twstep twn    0
Vtwt   twtail 0      0

* KLU in place of Sparse, as in the bank's own AC bench
.option klu

.control
set num_threads=1
set numdgt=8

* ngspice reads an underscore as part of a variable's name, so the
* figure names are joined from pieces held in variables.
set code_tag = "_c"
set mv_tag   = "_v"
set dot      = "."

* A code outside the bank would lose its high bits without a word, so
* the run stops before any figure.
foreach end hi lo
  let code    = code_$end
  let outside = (code lt 0) + (code gt 2 ^ bits - 1) + (code ne floor(code))
  if outside > 0
    echo "Error: code_$end lies outside a bank of $&bits bits"
    quit 1
  end
end

* ------------------------------------------------------------------
* Operating point, worst code, low control level
* ------------------------------------------------------------------
let code = code_hi
foreach bit 0 1 2 3
  let level = rail * (floor(code / 2 ^ $bit) % 2)
  alter vcode$bit dc = $&level
end
op

let itail_ma = 1e3 * i(vtail)
let vtail_v  = v(tail)
print itail_ma vtail_v

* Gain of one side at the same point
let drain = 0.5 * (v(pairp) + v(pairn))
let hold  = v(tail)
alter vtwin dc = $&drain
alter vtwt dc = $&hold
dc vstep -1m 1m 1m
let pair_gm_ms  = 1e3 * (i(vtwp)[2] - i(vtwp)[0]) / 2m
let pair_gds_ms = 1e3 * (i(vtwn)[2] - i(vtwn)[0]) / 2m
print pair_gm_ms pair_gds_ms
destroy all

* ------------------------------------------------------------------
* Admittances at each code and control level
* ------------------------------------------------------------------
* Y of a part is the current into its tankp side per volt of
* v(tankp) - v(tankn), under the antisymmetric drive. The pair's share
* is the current through vpairp. The rest of the tank takes the drive
* less that share, and the mirror acts only through the pair's common
* mode, so it is left in the pair's current as it is. Im(Y) of the rest
* holds the coil's -1/(omega L) as well as the capacitors.
set runs = ( )
foreach end hi lo
  let code = code_$end
  set code = "$&code"
  foreach bit 0 1 2 3
    let level = rail * (floor($code / 2 ^ $bit) % 2)
    alter vcode$bit dc = $&level
  end

  foreach side lo hi
    let level = v$side
    alter vctrl dc = $&level

    * Four-digit millivolt tag
    let mv = floor(1000 * level + 0.5)
    set mv = "$&mv"
    if $mv < 1000
      set mv = "0$mv"
    end
    if $mv < 100
      set mv = "0$mv"
    end
    set tag = "$code_tag$code$mv_tag$mv"

    ac lin 1 $&fosc $&fosc
    let omega = 2 * pi * fosc
    let vd    = v(tankp) - v(tankn)
    let ypair = i(vpairp) / vd
    let ytank = (1 - i(vpairp)) / vd

    let gpair_ms$tag = 1e3 * real(ypair)
    let gtank_ms$tag = 1e3 * real(ytank)
    let cpair_ff$tag = 1e15 * imag(ypair) / omega
    let ctank_ff$tag = 1e15 * imag(ytank) / omega
    let margin$tag   = -real(ypair) / real(ytank)
    print gpair_ms$tag gtank_ms$tag cpair_ff$tag ctank_ff$tag margin$tag

    set name = "margin$tag"
    set runs = ( $runs $curplot$dot$name )
  end
end

* Least margin
* Every AC plot is kept until here, so the least margin is taken from
* the full values rather than from six-digit copies. The pick is made
* by arithmetic, because an if on a missing vector is only a warning.
set first = $runs[1]
let margin_min = $first
foreach run $runs
  let margin_min = ($run lt margin_min) * $run + ($run ge margin_min) * margin_min
end
print margin_min
.endc
.end
