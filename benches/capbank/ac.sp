* capbank differential capacitance, Q and plate capacitance at 10 GHz
* ------------------------------------------------------------------
* ac.sp   Code capacitance, Q and off-plate capacitance
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------
Vsup sup 0 {vdd}

* Each tank node sits at vdd with half a volt of AC in antiphase, so
* the differential drive is 1 V. The code pins are set by alter.

* ------------------------------------------------------------------
* capbank_4b
* ------------------------------------------------------------------
Vtp4  tankp4 0 dc {vdd} ac 0.5
Vtn4  tankn4 0 dc {vdd} ac -0.5
Vc40  c40 0 0
Vc41  c41 0 0
Vc42  c42 0 0
Vc43  c43 0 0
Xdut4 tankp4 tankn4 c40 c41 c42 c43 sup 0 capbank_4b

* Unit MIM
Vref4 ref4 0 dc 0 ac 1
Xref4 ref4 0 cap_cmim w=3.5u l=3.5u

* ------------------------------------------------------------------
* capbank_3b
* ------------------------------------------------------------------
Vtp3  tankp3 0 dc {vdd} ac 0.5
Vtn3  tankn3 0 dc {vdd} ac -0.5
Vc30  c30 0 0
Vc31  c31 0 0
Vc32  c32 0 0
Xdut3 tankp3 tankn3 c30 c31 c32 sup 0 capbank_3b

* Unit MIM
Vref3 ref3 0 dc 0 ac 1
Xref3 ref3 0 cap_cmim w=2.5u l=2.5u

* KLU in place of Sparse, about 20 times faster on the extracted banks
* with the same figures
.option klu

.control
set num_threads=1

* The figures go out by print, as echo keeps six digits and the post
* script takes differences of nearly equal code capacitances.
set numdgt=8

* Code level
op
let rail = v(sup)
set rail = "$&rail"
destroy all

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * Code pins, capbank_3b on the low three bits
  foreach bit 0 1 2 3
    let level = $rail * (floor($code / 2 ^ $bit) % 2)
    alter vc4$bit dc = $&level
  end
  foreach bit 0 1 2
    let level = $rail * (floor($code / 2 ^ $bit) % 2)
    alter vc3$bit dc = $&level
  end

  ac lin 1 10g 10g
  let omega = 2 * pi * 10g

  * Differential capacitance and Q
  let y = -i(vtp4) / (v(tankp4) - v(tankn4))
  let cdiff_ff_capbank_4b_c$code = 1e15 * imag(y) / omega
  let q_capbank_4b_c$code        = imag(y) / real(y)
  print cdiff_ff_capbank_4b_c$code q_capbank_4b_c$code
  if $code < 8
    let y = -i(vtp3) / (v(tankp3) - v(tankn3))
    let cdiff_ff_capbank_3b_c$code = 1e15 * imag(y) / omega
    let q_capbank_3b_c$code        = imag(y) / real(y)
    print cdiff_ff_capbank_3b_c$code q_capbank_3b_c$code
  end

  * Plate capacitance, every bit off
  * The plate current is that of the bit's MIMs, 2^k units of the
  * reference, and the n side is printed beside the p side.
  if $code = 0
    let cunit = imag(-i(vref4) / v(ref4)) / omega
    let cunit_ff_capbank_4b = 1e15 * cunit
    print cunit_ff_capbank_4b
    foreach bit 0 1 2 3
      let cm = 2 ^ $bit * cunit
      let c_plate_ff_capbank_4b_b$bit   = 1e15 * cm * real((v(tankp4) - v(xdut4.pp$bit)) / v(xdut4.pp$bit))
      let c_plate_n_ff_capbank_4b_b$bit = 1e15 * cm * real((v(tankn4) - v(xdut4.pn$bit)) / v(xdut4.pn$bit))
      print c_plate_ff_capbank_4b_b$bit c_plate_n_ff_capbank_4b_b$bit
    end

    let cunit = imag(-i(vref3) / v(ref3)) / omega
    let cunit_ff_capbank_3b = 1e15 * cunit
    print cunit_ff_capbank_3b
    foreach bit 0 1 2
      let cm = 2 ^ $bit * cunit
      let c_plate_ff_capbank_3b_b$bit   = 1e15 * cm * real((v(tankp3) - v(xdut3.pp$bit)) / v(xdut3.pp$bit))
      let c_plate_n_ff_capbank_3b_b$bit = 1e15 * cm * real((v(tankn3) - v(xdut3.pn$bit)) / v(xdut3.pn$bit))
      print c_plate_ff_capbank_3b_b$bit c_plate_n_ff_capbank_3b_b$bit
    end
  end
  destroy all
end
.endc
.end
