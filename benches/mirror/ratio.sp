* mirror current ratio and output conductance of the tail mirrors
* ------------------------------------------------------------------
* ratio.sp   Current ratio and output resistance of the mirrors
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------
Vsup sup 0 {vdd}

* Each reference takes 100 uA from the supply. Each output is held by a
* source that is set to the reference's own drain voltage after the
* operating point, so the two devices see the same drain voltage and
* only layout and wiring are left in the ratio.

* ------------------------------------------------------------------
* mirror_1x8, ratio 8
* ------------------------------------------------------------------
Iref1x8  sup ref1x8 100u
Xdut1x8  ref1x8 out1x8 0 mirror_1x8
Vout1x8  out1x8 0 0.4

* ------------------------------------------------------------------
* mirror_2x48, ratio 24
* ------------------------------------------------------------------
Iref2x48 sup ref2x48 100u
Xdut2x48 ref2x48 out2x48 0 mirror_2x48
Vout2x48 out2x48 0 0.4

* ------------------------------------------------------------------
* mirror_2x60, ratio 30
* ------------------------------------------------------------------
Iref2x60 sup ref2x60 100u
Xdut2x60 ref2x60 out2x60 0 mirror_2x60
Vout2x60 out2x60 0 0.4

* ------------------------------------------------------------------
* mirror_2x70, ratio 35
* ------------------------------------------------------------------
Iref2x70 sup ref2x70 100u
Xdut2x70 ref2x70 out2x70 0 mirror_2x70
Vout2x70 out2x70 0 0.4

.control
set num_threads=1
set iref   = 100e-6
set ratios = ( 8 24 30 35 )

* Quoted, as set reads an unquoted 1x8 as the number 1
set sizes = ( "1x8" "2x48" "2x60" "2x70" )

* Names in mV of the output voltages over the VCO's tail range, 0.1 V
* to 1.0 V in 50 mV steps. The pair's tail node sits between 0.12 V (4 mA
* at slow_cold) and 0.77 V (0.5 mA at fast) over the pair table.
set tail_names = ( "0100" "0150" "0200" "0250" "0300" "0350" "0400" "0450" "0500" "0550" "0600" "0650" "0700" "0750" "0800" "0850" "0900" "0950" "1000" )

* Reference drain voltages
op
foreach size $sizes
  let vref = v(ref$size)
  alter vout$size dc = $&vref
end
destroy all

foreach k 1 2 3 4
  set size = "$sizes[$k]"

  * Ratio at the reference's own drain voltage
  op
  let vref    = v(ref$size)
  let iout    = -i(vout$size)
  let error   = 100 * (iout / ($ratios[$k] * $iref) - 1)
  set iout_at_vref = $&iout
  echo "vref_mirror_$size = $&vref"
  echo "ratio_err_pct_mirror_$size = $&error"
  destroy all

  * gm/Id of the output device from a 2 uA step of the reference
  dc iref$size 99u 101u 1u
  let iout  = -i(vout$size)
  let gm    = (iout[2] - iout[0]) / (v(ref$size)[2] - v(ref$size)[0])
  let gm_id = gm / iout[1]
  echo "gm_id_mirror_$size = $&gm_id"
  destroy all

  * Output current over 0.2 V to 0.6 V
  dc vout$size 0.2 0.6 0.01
  let iout   = -i(vout$size)
  let last   = length(iout) - 1
  let change = 100 * (iout[last] - iout[0]) / $iout_at_vref
  let low    = 1000 * iout[0]
  let high   = 1000 * iout[last]
  echo "iout_change_pct_mirror_$size = $&change"
  echo "iout_low_ma_mirror_$size = $&low"
  echo "iout_high_ma_mirror_$size = $&high"
  destroy all

  * Output current at each tail voltage, one sweep over the range
  dc vout$size 0.1 1.0 0.05
  let iout_ma = -1000 * i(vout$size)
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    let point = iout_ma[$j - 1]
    echo "iout_ma_v$tail_names[$j]_mirror_$size = $&point"
  end
  destroy all
end
.endc
.end
