* tail mirror output devices at the edge of saturation
* ------------------------------------------------------------------
* mirror_knee.sp   Saturation edge of the tail mirrors
* ------------------------------------------------------------------

* Run on the schematics (--schematic), because the extracted netlists
* renumber the devices and the output device's own Vdsat is read.
* Each reference takes 100 uA, as on the ratio bench, and each output
* is swept over the tail range. The knee is the output voltage at which
* Vds falls to the model's Vdsat (vdss) of the output device.

Vsup sup 0 {vdd}

Iref2x48 sup ref2x48 100u
Xdut2x48 ref2x48 out2x48 0 mirror_2x48
Vout2x48 out2x48 0 0.4

Iref2x60 sup ref2x60 100u
Xdut2x60 ref2x60 out2x60 0 mirror_2x60
Vout2x60 out2x60 0 0.4

Iref2x70 sup ref2x70 100u
Xdut2x70 ref2x70 out2x70 0 mirror_2x70
Vout2x70 out2x70 0 0.4

.control
set num_threads=1
set sizes = ( "2x48" "2x60" "2x70" )

foreach size $sizes
  save all @n.xdut{$size}.xmo.nsg13_lv_nmos[vdss]
  dc vout$size 0.1 1.0 0.01
  let margin = v(out$size) - @n.xdut{$size}.xmo.nsg13_lv_nmos[vdss]
  let iout   = -1000 * i(vout$size)
  meas dc knee_v_mirror_$size find v(out$size) when margin=0
  meas dc knee_ma_mirror_$size find iout when margin=0
  destroy all
end
.endc
.end
