* varpair differential capacitance and Q against cathode voltage at 10 GHz
* ------------------------------------------------------------------
* cv.sp   Small-signal C-V and Q of the varicap pairs
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Gate levels
* ------------------------------------------------------------------
* varpair_s2_n20 is the VCO's varactor, both segments at the gate level
* of the tuning study, 0.30 of vdd, which a divider makes from the supply
Vsup  sup 0 {vdd}
.param vg_s1 = 0.0
.param vg0   = {0.30 * vdd}
.param vg1   = {0.30 * vdd}

* Each gate sits on its DC level with half a volt of AC in antiphase
* against its partner, so the differential drive is 1 V. The cathode is
* common to both instances and is set by alter.

* ------------------------------------------------------------------
* Cathode
* ------------------------------------------------------------------
Vw w 0 0

* ------------------------------------------------------------------
* varpair_s1_n8
* ------------------------------------------------------------------
Vb1   b1 0 {vg_s1}
Vp1   g1 b1 dc 0 ac 0.5
Vn1   g2 b1 dc 0 ac -0.5
Xdut1 g1 g2 w 0 varpair_s1_n8

* ------------------------------------------------------------------
* varpair_s2_n20
* ------------------------------------------------------------------
Vb30  b30 0 {vg0}
Vp30  g1_0 b30 dc 0 ac 0.5
Vn30  g2_0 b30 dc 0 ac -0.5
Vb31  b31 0 {vg1}
Vp31  g1_1 b31 dc 0 ac 0.5
Vn31  g2_1 b31 dc 0 ac -0.5
Xdut3 g1_0 g2_0 g1_1 g2_1 w 0 varpair_s2_n20

.control
set num_threads=1
set numdgt=8

* ngspice reads an underscore as part of a variable's name, so the
* figure names are joined from pieces held in variables.
set s1    = "varpair_s1_n8"
set s2    = "varpair_s2_n20"
set w_tag = "_w"

* ------------------------------------------------------------------
* Cathode sweep, 0 to 1.2 V
* ------------------------------------------------------------------
set mv = 0
repeat 25
  let level = $mv / 1000
  alter vw dc = $&level

  * Four-digit millivolt tag
  set tag = "$mv"
  if $mv < 1000
    set tag = "0$tag"
  end
  if $mv < 100
    set tag = "0$tag"
  end
  if $mv < 10
    set tag = "0$tag"
  end

  ac lin 1 10g 10g
  let omega = 2 * pi * 10g

  * varpair_s1_n8
  let y = -i(vp1)
  let cv_$s1$w_tag$tag = 1e15 * imag(y) / omega
  print cv_$s1$w_tag$tag
  if $mv = 200
    let q_$s1$w_tag$tag = imag(y) / real(y)
    print q_$s1$w_tag$tag
  end
  if $mv = 1000
    let q_$s1$w_tag$tag = imag(y) / real(y)
    print q_$s1$w_tag$tag
  end

  * varpair_s2_n20, current of every g1 segment
  let y = -(i(vp30) + i(vp31))
  let cv_$s2$w_tag$tag = 1e15 * imag(y) / omega
  print cv_$s2$w_tag$tag
  if $mv = 200
    let q_$s2$w_tag$tag = imag(y) / real(y)
    print q_$s2$w_tag$tag
  end
  if $mv = 1000
    let q_$s2$w_tag$tag = imag(y) / real(y)
    print q_$s2$w_tag$tag
  end
  destroy all

  let next = $mv + 50
  set mv   = "$&next"
end

* ------------------------------------------------------------------
* Gate sweep of varpair_s1_n8, cathode at 0.6 V
* ------------------------------------------------------------------
* V_GW runs from -1.6 V to +1 V, so the gate goes below ground.
alter vw dc = 0.6
set mv = -1600
repeat 53
  let level = $mv / 1000 + 0.6
  alter vb1 dc = $&level

  * Sign letter and four-digit millivolt tag
  set sign = "p"
  set size = "$mv"
  if $mv < 0
    set sign = "m"
    let size = -$mv
    set size = "$&size"
  end
  set tag = "$size"
  if $size < 1000
    set tag = "0$tag"
  end
  if $size < 100
    set tag = "0$tag"
  end
  if $size < 10
    set tag = "0$tag"
  end

  ac lin 1 10g 10g
  let omega = 2 * pi * 10g
  let y     = -i(vp1)
  let cvs_a0000_vgw_$sign$tag = 1e15 * imag(y) / omega
  print cvs_a0000_vgw_$sign$tag
  destroy all

  let next = $mv + 50
  set mv   = "$&next"
end
.endc
.end
