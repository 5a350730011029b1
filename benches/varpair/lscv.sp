* varpair large-signal capacitance against cathode voltage at 10 GHz
* ------------------------------------------------------------------
* lscv.sp   Large-signal C-V of the varicap pairs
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

* Each gate sits on its DC level with a 10 GHz sine in antiphase against
* its partner. The sines start at the 10 mV of the self-check, whose
* small-signal reference comes from the AC values. The amplitudes and
* the cathode are then set by alter.

* The vss pins ride on the cathode in place of ground. The kit's
* well-substrate diode has vj = 0.1 V, which goes negative at 125 C, so
* its capacitance is nan from 0.3 V of reverse bias on and every
* transient there stops at the first step. The diode hangs on the
* cathode source and carries no gate current, and the AC deck gives the
* same C with either connection.

* ------------------------------------------------------------------
* Cathode
* ------------------------------------------------------------------
Vw w 0 0

* ------------------------------------------------------------------
* varpair_s1_n8
* ------------------------------------------------------------------
Vb1   b1 0 {vg_s1}
Vp1   g1 b1 dc 0 ac 0.5  sin(0  0.01 10g)
Vn1   g2 b1 dc 0 ac -0.5 sin(0 -0.01 10g)
Xdut1 g1 g2 w w varpair_s1_n8

* ------------------------------------------------------------------
* varpair_s2_n20
* ------------------------------------------------------------------
Vb30  b30 0 {vg0}
Vp30  g1_0 b30 dc 0 ac 0.5  sin(0  0.01 10g)
Vn30  g2_0 b30 dc 0 ac -0.5 sin(0 -0.01 10g)
Vb31  b31 0 {vg1}
Vp31  g1_1 b31 dc 0 ac 0.5  sin(0  0.01 10g)
Vn31  g2_1 b31 dc 0 ac -0.5 sin(0 -0.01 10g)
Xdut3 g1_0 g2_0 g1_1 g2_1 w w varpair_s2_n20

* Tighter Newton tolerance, because the default reltol=1e-3 leaves the
* fundamental up to 0.04 % off and moves the 50 mV slopes by up to 0.5 %
.option reltol=1e-4

.control
set num_threads=1
set numdgt=8

* ------------------------------------------------------------------
* Transient length and step, by count
* ------------------------------------------------------------------
* The gate current settles within the first period, and the last four
* are measured. Saving starts one step early so that the linearized
* plot holds a point at the start of the window.
set periods = 8
set points  = 200
let step    = 100p / $points
let stop    = $periods * 100p
let start   = stop / 2
let save    = start - step
set step    = "$&step"
set stop    = "$&stop"
set start   = "$&start"
set save    = "$&save"

* ngspice reads an underscore as part of a variable's name, so the
* figure names are joined from pieces held in variables.
set s1      = "varpair_s1_n8"
set s2      = "varpair_s2_n20"
set a_tag   = "_a"
set w_tag   = "_w"
set vgw_tag = "_vgw_"

* Gate level of varpair_s1_n8, restored after each gate sweep
op
let gate = v(b1)
set gate = "$&gate"
destroy all

* ------------------------------------------------------------------
* Self-check, varpair_s1_n8 at 0.6 V, 10 mV against AC
* ------------------------------------------------------------------
alter vw dc = 0.6
ac lin 1 10g 10g
let small = 1e15 * imag(-i(vp1)) / (2 * pi * 10g)
set small = "$&small"
destroy all

tran $step $stop $save $step
linearize
let cosine = cos(2 * pi * 10g * time)
let window = (time gt $start - $step / 2) * (time lt $stop - $step / 2)
let scale  = 1e15 * 2 / (mean(window) * 2 * pi * 10g * 2 * 10m)
let lscv_check_ratio = scale * mean(-i(vp1) * cosine * window) / $small
print lscv_check_ratio
destroy all

* ------------------------------------------------------------------
* Drive amplitudes, mV zero to peak
* ------------------------------------------------------------------
* The fundamental of the g1 current is taken over whole periods of the
* linearized plot and divided by the 2A of differential drive.
foreach amp 300 600 900
  let amplitude = $amp / 1000
  set amplitude = "$&amplitude"
  alter @vp1[sin]  = [ 0  $amplitude 10g ]
  alter @vn1[sin]  = [ 0 -$amplitude 10g ]
  alter @vp30[sin] = [ 0  $amplitude 10g ]
  alter @vn30[sin] = [ 0 -$amplitude 10g ]
  alter @vp31[sin] = [ 0  $amplitude 10g ]
  alter @vn31[sin] = [ 0 -$amplitude 10g ]
  set drive = "0$amp"

  * Cathode sweep, 0 to 1.2 V
  alter vb1 dc = $gate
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

    tran $step $stop $save $step
    linearize
    let cosine = cos(2 * pi * 10g * time)
    let window = (time gt $start - $step / 2) * (time lt $stop - $step / 2)
    let scale  = 1e15 * 2 / (mean(window) * 2 * pi * 10g * 2 * $amplitude)
    let lscv_$s1$a_tag$drive$w_tag$tag = scale * mean(-i(vp1) * cosine * window)
    let lscv_$s2$a_tag$drive$w_tag$tag = scale * mean(-(i(vp30) + i(vp31)) * cosine * window)
    print lscv_$s1$a_tag$drive$w_tag$tag lscv_$s2$a_tag$drive$w_tag$tag
    destroy all

    let next = $mv + 50
    set mv   = "$&next"
  end

  * Gate sweep of varpair_s1_n8, cathode at 0.6 V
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

    tran $step $stop $save $step
    linearize
    let cosine = cos(2 * pi * 10g * time)
    let window = (time gt $start - $step / 2) * (time lt $stop - $step / 2)
    let scale  = 1e15 * 2 / (mean(window) * 2 * pi * 10g * 2 * $amplitude)
    let cvs_a$drive$vgw_tag$sign$tag = scale * mean(-i(vp1) * cosine * window)
    print cvs_a$drive$vgw_tag$sign$tag
    destroy all

    let next = $mv + 50
    set mv   = "$&next"
  end
end
.endc
.end
