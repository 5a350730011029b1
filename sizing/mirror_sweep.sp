* mirror sizing sweep over gate length and finger width, 2:48 units
* ------------------------------------------------------------------
* mirror_sweep.sp   Tail mirror headroom against L and finger width
* ------------------------------------------------------------------

* Run by make sizing, which fills in the corner's model section and
* temperature. Schematic devices only, so it sizes and does not sign off.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib @SECTION@
.temp @TEMP@
.param finger=4 length=1

Iref 0 ref 100u
XMR ref ref 0 0 sg13_lv_nmos w={4*finger*1u} l={length*1u} ng=4
XMO out ref 0 0 sg13_lv_nmos w={96*finger*1u} l={length*1u} ng=96
Vout out 0 0.4

.control
set num_threads=1
foreach length 0.5 1 2
  foreach finger 2 4 8
    alterparam finger = $finger
    alterparam length = $length
    reset
    dc vout 0.2 0.6 0.1
    let iout   = -i(vout)
    let change = 100 * (iout[4] - iout[0]) / (24 * 100u)
    let vref   = v(ref)[0]
    echo "L $length um, finger $finger um: vref $&vref V, change 0.2 V to 0.6 V $&change %"
    destroy all
  end
end
.endc
.end
