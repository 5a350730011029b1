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
* capbank_4b_m35
* ------------------------------------------------------------------
Vtp1  tankp1 0 dc {vdd} ac 0.5
Vtn1  tankn1 0 dc {vdd} ac -0.5
Vc10  c10 0 0
Vc11  c11 0 0
Vc12  c12 0 0
Vc13  c13 0 0
Xdut1 tankp1 tankn1 c10 c11 c12 c13 sup 0 capbank_4b_m35

* Unit MIM
Vref1 ref1 0 dc 0 ac 1
Xref1 ref1 0 cap_cmim w=3.5u l=3.5u

* ------------------------------------------------------------------
* capbank_4b_m45
* ------------------------------------------------------------------
Vtp2  tankp2 0 dc {vdd} ac 0.5
Vtn2  tankn2 0 dc {vdd} ac -0.5
Vc20  c20 0 0
Vc21  c21 0 0
Vc22  c22 0 0
Vc23  c23 0 0
Xdut2 tankp2 tankn2 c20 c21 c22 c23 sup 0 capbank_4b_m45

* Unit MIM
Vref2 ref2 0 dc 0 ac 1
Xref2 ref2 0 cap_cmim w=4.5u l=4.5u

* ------------------------------------------------------------------
* capbank_3b_m35
* ------------------------------------------------------------------
Vtp3  tankp3 0 dc {vdd} ac 0.5
Vtn3  tankn3 0 dc {vdd} ac -0.5
Vc30  c30 0 0
Vc31  c31 0 0
Vc32  c32 0 0
Xdut3 tankp3 tankn3 c30 c31 c32 sup 0 capbank_3b_m35

* Unit MIM
Vref3 ref3 0 dc 0 ac 1
Xref3 ref3 0 cap_cmim w=3.5u l=3.5u

* KLU in place of Sparse, about 20 times faster on the extracted banks
* with the same figures
.option klu

.control
set num_threads=1
set cells = ( capbank_4b_m35 capbank_4b_m45 capbank_3b_m35 )
set sizes = ( 4 4 3 )

* The figures go out by print, as echo keeps six digits and the post
* script takes differences of nearly equal code capacitances.
set numdgt=8

* ngspice ends a variable's name at a dot and drops the rest of the
* word, and reads an underscore as part of the name, so inner nets and
* figure names are joined from pieces held in variables.
set pp        = ".pp"
set pn        = ".pn"
set slice_tag = "_"
set code_tag  = "_c"
set bit_tag   = "_b"

* Code level
op
let rail = v(sup)
set rail = "$&rail"
destroy all

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * Code pins, the 3-bit bank on the low three bits
  foreach k 1 2 3
    foreach bit 0 1 2 3
      if $bit < $sizes[$k]
        let level = $rail * (floor($code / 2 ^ $bit) % 2)
        alter vc$k$bit dc = $&level
      end
    end
  end

  ac lin 1 10g 10g
  let omega = 2 * pi * 10g

  foreach k 1 2 3
    set cell = $cells[$k]
    let top  = 2 ^ $sizes[$k] - 1

    * Differential capacitance and Q
    if $code <= top
      let y = -i(vtp$k) / (v(tankp$k) - v(tankn$k))
      let cdiff_ff_$cell$code_tag$code = 1e15 * imag(y) / omega
      let q_$cell$code_tag$code        = imag(y) / real(y)
      print cdiff_ff_$cell$code_tag$code q_$cell$code_tag$code
    end

    * Plate capacitance, every bit off
    * Each slice's plate current is that of its own MIM, one unit of the
    * reference, and the n side is printed beside the p side.
    if $code = 0
      let cunit = imag(-i(vref$k) / v(ref$k)) / omega
      let cunit_ff_$cell = 1e15 * cunit
      print cunit_ff_$cell
      foreach bit 0 1 2 3
        if $bit < $sizes[$k]
          let slices  = 2 ^ $bit
          let share   = 0
          let share_n = 0
          foreach slice 0 1 2 3 4 5 6 7
            if $slice < slices
              let plate   = v(xdut$k$pp$bit$slice_tag$slice)
              let other   = v(xdut$k$pn$bit$slice_tag$slice)
              let share   = share + real((v(tankp$k) - plate) / plate)
              let share_n = share_n + real((v(tankn$k) - other) / other)
            end
          end
          let c_plate_ff_$cell$bit_tag$bit   = 1e15 * cunit * share
          let c_plate_n_ff_$cell$bit_tag$bit = 1e15 * cunit * share_n
          print c_plate_ff_$cell$bit_tag$bit c_plate_n_ff_$cell$bit_tag$bit
        end
      end
    end
  end
  destroy all
end
.endc
.end
