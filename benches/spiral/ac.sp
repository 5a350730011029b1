* spiral differential impedance at 1 GHz and 10 GHz, and self-resonance
* ------------------------------------------------------------------
* ac.sp   Differential impedance and self-resonance of spiral_pgs
* ------------------------------------------------------------------

* Each coil is driven across LA and LB by a floating 1 A AC source, with
* LC held at vdd, so v(la) - v(lb) is the impedance of the one-port
* between LA and LB with the centre tap at AC ground. The post script
* takes L and Q from it.

* ------------------------------------------------------------------
* Coils
* ------------------------------------------------------------------
Vlc1 lc1 0 {vdd}
Id1  lb1 la1 dc 0 ac 1
X1   la1 lb1 lc1 0 spiral_pgs_vco

Vlc2 lc2 0 {vdd}
Id2  lb2 la2 dc 0 ac 1
X2   la2 lb2 lc2 0 spiral_pgs_vco_noshield

Vlc3 lc3 0 {vdd}
Id3  lb3 la3 dc 0 ac 1
X3   la3 lb3 lc3 0 spiral_pgs_l110

* ------------------------------------------------------------------
* Corner values as simulated
* ------------------------------------------------------------------
Brs2  rs2 0 v={rs_tm2}
Brs1  rs1 0 v={rs_tm1}
Btemp tc  0 v=temper

.control
set num_threads=1
set numdgt=8

op
let corner_rs_tm2 = v(rs2)
let corner_rs_tm1 = v(rs1)
let corner_temp_c = v(tc)
print corner_rs_tm2 corner_rs_tm1 corner_temp_c
destroy all

foreach f 1g 10g
  ac lin 1 $f $f
  let zre_spiral_pgs_vco_$f = real(v(la1) - v(lb1))
  let zim_spiral_pgs_vco_$f = imag(v(la1) - v(lb1))
  let zre_spiral_pgs_vco_noshield_$f = real(v(la2) - v(lb2))
  let zim_spiral_pgs_vco_noshield_$f = imag(v(la2) - v(lb2))
  let zre_spiral_pgs_l110_$f = real(v(la3) - v(lb3))
  let zim_spiral_pgs_l110_$f = imag(v(la3) - v(lb3))
  print zre_spiral_pgs_vco_$f zim_spiral_pgs_vco_$f
  print zre_spiral_pgs_vco_noshield_$f zim_spiral_pgs_vco_noshield_$f
  print zre_spiral_pgs_l110_$f zim_spiral_pgs_l110_$f
  destroy all
end

* Self-resonance where the reactance falls through zero
ac dec 200 2g 200g
let zim1 = imag(v(la1) - v(lb1))
let zim2 = imag(v(la2) - v(lb2))
let zim3 = imag(v(la3) - v(lb3))
meas ac crossing1 when zim1=0 fall=1
meas ac crossing2 when zim2=0 fall=1
meas ac crossing3 when zim3=0 fall=1
let srf_hz_spiral_pgs_vco          = crossing1
let srf_hz_spiral_pgs_vco_noshield = crossing2
let srf_hz_spiral_pgs_l110         = crossing3
print srf_hz_spiral_pgs_vco srf_hz_spiral_pgs_vco_noshield srf_hz_spiral_pgs_l110
destroy all
.endc
.end
