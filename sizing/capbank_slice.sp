* capbank unit slice sizing over MIM side, switch width and bias resistor
* ------------------------------------------------------------------
* capbank_slice.sp   Unit slice capacitance and Q against its sizes
* ------------------------------------------------------------------

* Run by make sizing, which fills in the corner. Schematic devices only,
* so it sizes and does not sign off. Code 1 is the slice on (plates at
* vss), code 0 off (plates at vdd/2 through the bias resistors).

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib @MOS@
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib @CAP@
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib @RES@
.temp @TEMP@
.param vdd=@VDD@ side=3.5 switch=12 body=100 code=0

Vtp tankp 0 dc {vdd} ac 0.5
Vtn tankn 0 dc {vdd} ac -0.5
Vc  code 0 {code * vdd}
Vb  bias 0 {(1 - code) * vdd / 2}
XCP tankp pp cap_cmim w={side * 1u} l={side * 1u}
XCN tankn pn cap_cmim w={side * 1u} l={side * 1u}
XMS pp code pn 0 sg13_lv_nmos w={switch * 1u} l=0.13u ng=1
XRP pp bias 0 rppd w=0.5u l={body * 1u}
XRN pn bias 0 rppd w=0.5u l={body * 1u}

.control
set num_threads=1

* Differential capacitance and Q at 10 GHz, off and on
foreach body 25 50 100
  foreach side 3 3.5 4
    foreach switch 4 8 10 12 14 16
      alterparam body = $body
      alterparam side = $side
      alterparam switch = $switch
      alterparam code = 0
      reset
      ac lin 1 10g 10g
      let y     = -i(vtp)
      let c_off = 1e15 * imag(y) / (2 * pi * 10g)
      let q_off = imag(y) / real(y)
      set off_c = "$&c_off"
      set off_q = "$&q_off"
      destroy all
      alterparam code = 1
      reset
      ac lin 1 10g 10g
      let y     = -i(vtp)
      let c_on  = 1e15 * imag(y) / (2 * pi * 10g)
      let q_on  = imag(y) / real(y)
      let step  = c_on - $off_c
      echo "body $body um, MIM $side um, switch $switch um: off $off_c fF Q $off_q, on $&c_on fF Q $&q_on, step $&step fF"
      destroy all
    end
  end
end
.endc
.end
