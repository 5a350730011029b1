* capbank plate capacitance of the off switch and the bias resistor end
* ------------------------------------------------------------------
* plate_devices.sp   Device share of one capbank bottom plate
* ------------------------------------------------------------------

* Run from a folder holding the kit's .spiceinit, with the corner filled
* in as the Makefile does for capbank_slice.sp and the unit switch width
* in um and the bar count of the bias resistor as the tiler draws them:
*   sed -e s/@MOS@/mos_tt/ -e s/@RES@/res_typ/ -e s/@TEMP@/27/ -e s/@VDD@/1.2/ \
*     -e s/@SWITCH@/14.0/ -e s/@BARS@/9/ sizing/plate_devices.sp > RUN/plate_devices_tt.sp
*   cd RUN && PDK=ihp-sg13g2 ngspice -b plate_devices_tt.sp
* Every figure is Im(Y)/omega at 10 GHz in fF, with the AC drive on the
* plate side and every other terminal at its DC level. A run that
* prints no figure line has failed.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib @MOS@
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib @RES@
.temp @TEMP@
.param vdd=@VDD@ vmid={vdd / 2} pre=0

* Unit switch and bias resistor
* Bars are the switch width less 0.2 um, as in the tiler, and the
* schematic's body is the bars end to end.
.param switch=@SWITCH@ bars=@BARS@ bar={switch - 0.2} body={bars * bar}
.csparam bars={bars}

* ------------------------------------------------------------------
* Off switch, biased as in the bank
* ------------------------------------------------------------------
* Drain and source areas are those Magic extracts for one finger, a
* 0.34 um column, which equal the model's own defaults. pre selects the
* overlap of the schematic (1) or of an extracted netlist (0), whose
* contact columns are wiring.
* By hand at tt, the junction is 0.976 fF/um2 x 4.76 um2 x 0.825 at
* 0.6 V reverse, plus 0.7 fF to 1.0 fF of edges, 4.5 fF to 4.8 fF. The
* gate side is at most 14 um x 0.0204 um of overlap at 17.3 fF/um2
* (4.9 fF, less under the -0.6 V gate-drain bias) plus 2.8 fF of outer
* fringe, 7.7 fF.
Vd  d  0 dc {vmid} ac 1
Vs  s  0 dc {vmid} ac 0
Vg  g  0 dc 0      ac 0
Vb  b  0 dc 0      ac 0
XMS d g s b sg13_lv_nmos w={switch * 1e-6} l=0.13u ng=1
+ ad={0.34e-12 * switch} pd={2e-6 * (switch + 0.34)}
+ as={0.34e-12 * switch} ps={2e-6 * (switch + 0.34)} pre_layout={pre}

* ------------------------------------------------------------------
* Bias resistor from the plate end
* ------------------------------------------------------------------
* The schematic's one body, and the bars that the extraction writes,
* with postsim=1 as the extracted netlist carries it. The far end sits
* on the bias node, an AC ground, which is node k@BARS@, so bars past the
* count are left out of the chain. Up to 13 bars are drawn here.
* By hand for 14 um, the body's end holds 0.090 fF/um2 x 31.27 um2 plus
* 0.025 fF/um x 125.56 um, 5.95 fF, and one bar's end 0.51 fF.
Vra  ra  0 dc {vmid} ac 1
Vrb  rb  0 dc {vmid} ac 0
Vrn  rn  0 dc 0      ac 0
XRS ra rb rn rppd w=0.5u l={body * 1e-6}

Vka  ka  0 dc {vmid} ac 1
Vkb  k@BARS@ 0 dc {vmid} ac 0
Vkn  kn  0 dc 0      ac 0
XK1  ka  k1  kn rppd w=0.5u l={bar * 1e-6} postsim=1
.if (bars >= 3)
XK2  k1  k2  kn rppd w=0.5u l={bar * 1e-6} postsim=1
XK3  k2  k3  kn rppd w=0.5u l={bar * 1e-6} postsim=1
.endif
.if (bars >= 5)
XK4  k3  k4  kn rppd w=0.5u l={bar * 1e-6} postsim=1
XK5  k4  k5  kn rppd w=0.5u l={bar * 1e-6} postsim=1
.endif
.if (bars >= 7)
XK6  k5  k6  kn rppd w=0.5u l={bar * 1e-6} postsim=1
XK7  k6  k7  kn rppd w=0.5u l={bar * 1e-6} postsim=1
.endif
.if (bars >= 9)
XK8  k7  k8  kn rppd w=0.5u l={bar * 1e-6} postsim=1
XK9  k8  k9  kn rppd w=0.5u l={bar * 1e-6} postsim=1
.endif
.if (bars >= 11)
XK10 k9  k10 kn rppd w=0.5u l={bar * 1e-6} postsim=1
XK11 k10 k11 kn rppd w=0.5u l={bar * 1e-6} postsim=1
.endif
.if (bars >= 13)
XK12 k11 k12 kn rppd w=0.5u l={bar * 1e-6} postsim=1
XK13 k12 k13 kn rppd w=0.5u l={bar * 1e-6} postsim=1
.endif

.control
set num_threads=1
set numdgt=6

* An even count or one past the chain would leave its end floating
if (bars < 1) | (bars > 13) | (bars % 2 = 0)
  echo "error: the bias resistor needs an odd count of 1 to 13 bars, got $&bars"
  quit 1
end

* pre_layout 0 first, as the extracted netlist carries it, then 1
foreach pre 0 1
  alterparam pre = $pre
  reset
  ac lin 1 10g 10g
  let omega = 2 * pi * 10g

  * Switch drain, split by the terminal the current leaves through
  * The source is the other plate, which moves in antiphase, so the
  * plate sees the drain-source part twice.
  let c_drain  = 1e15 * imag(-i(vd)) / omega
  let c_gate   = 1e15 * imag(i(vg)) / omega
  let c_bulk   = 1e15 * imag(i(vb)) / omega
  let c_source = 1e15 * imag(i(vs)) / omega
  let c_plate  = c_drain + c_source
  echo "switch_drain_ff_pre$pre = $&c_drain"
  echo "switch_gate_ff_pre$pre = $&c_gate"
  echo "switch_bulk_ff_pre$pre = $&c_bulk"
  echo "switch_source_ff_pre$pre = $&c_source"
  echo "switch_plate_ff_pre$pre = $&c_plate"

  * Resistor end, which pre does not change
  if $pre = 0
    let c_body      = 1e15 * imag(-i(vra)) / omega
    let c_body_bulk = 1e15 * imag(i(vrn)) / omega
    let c_bars      = 1e15 * imag(-i(vka)) / omega
    let c_bars_bulk = 1e15 * imag(i(vkn)) / omega
    echo "rppd_body_end_ff = $&c_body"
    echo "rppd_body_bulk_ff = $&c_body_bulk"
    echo "rppd_bars_end_ff = $&c_bars"
    echo "rppd_bars_bulk_ff = $&c_bars_bulk"
  end
  destroy all
end
.endc
.end
