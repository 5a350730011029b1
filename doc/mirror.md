# mirror: lv NMOS tail current mirror

## 1. Design

The mirror copies the VCO's 100 uA bias current into the tail of the cross-coupled pair. It is two sg13_lv_nmos devices with their gates and sources in common. The reference is diode-connected (drain on gate) and takes the bias current, and the output drain carries N times that current. Both devices are built from units of two gate fingers around a shared drain, so N is the ratio of output units to reference units. The bulk is on vss.

The ports are listed below in schematic order.

| Port | Direction | Description |
|------|-----------|-------------|
| ref  | input     | Reference drain and common gate, fed with the bias current |
| out  | output    | Output drain, N times the reference current |
| vss  | supply    | Sources, bulk and substrate ring |

Four test instances are signed off against hand-written schematics. mirror_2x48, mirror_2x60 and mirror_2x70 are the candidate VCO tails, and give about 2.4 mA, 3.0 mA and 3.5 mA from the 100 uA reference. They differ only in the number of output units, so they share the reference device and its operating point. The instances are listed below.

| Cell        | Units (ref:out) | N  | Finger W (um) | L (um) | Reference W (um) | Output W (um) |
|-------------|-----------------|----|---------------|--------|------------------|---------------|
| mirror_1x8  | 1:8             | 8  | 2             | 0.5    | 4                | 32            |
| mirror_2x48 | 2:48            | 24 | 4             | 1.0    | 16               | 384           |
| mirror_2x60 | 2:60            | 30 | 4             | 1.0    | 16               | 480           |
| mirror_2x70 | 2:70            | 35 | 4             | 1.0    | 16               | 560           |

The tiler `tiler::mirror NAME ?-width W? ?-length L? ?-reference R? ?-output O? ?-ring T?` places all units in one row of sg13_lv_nmos fingers. Neighbouring units share their source columns, and a dummy finger ends the row on each side, its gate tied to the outer column so that it is shorted on every terminal. The reference units are spread evenly along the row, each at the centre of its share, and the order is a palindrome, so both devices have their centroid on the centre column. mirror_2x48 puts its two reference units at positions 12 and 37 of 50, mirror_2x60 at 15 and 46 of 62, mirror_2x70 at 18 and 53 of 72, and mirror_1x8 its one unit in the centre. A reference and an output count that are both odd have no symmetric order and are refused.

All gates sit on one poly strap below the row, contacted over every source column into a Metal2 plate. The reference drains drop in Metal1 to the same plate, which makes the diode connection. The output drains rise to a Metal2 bus above the row. Every source column and both outer columns run up in Metal1 into the top of a 0.5 um p+ substrate ring from the guard-ring generator, which carries vss. All three pins sit at the centre of the row.

The output bus is 1.5 um wide, three times the other buses, because it carries the whole output current to its pin. The drop along it lowers the drain voltage of the far output devices, and a 0.5 um bus fed from one end gave mirror_2x48 a ratio error of -0.66 % at the fast corner (section 3.1). The instances measure 178.6 um2 (mirror_1x8) and 1556.5 um2 (mirror_2x48) in `signoff run signoff/primitives.toml` at commit 87bc0ca, and 1916.1 um2 (mirror_2x60) and 2215.9 um2 (mirror_2x70) in the same command on base commit adc0a08 with the two instances added. The tiler's parameters are listed below.

| Parameter    | Default | Range           | Meaning |
|--------------|---------|-----------------|---------|
| `-width`     | 2.0     | 0.6 um or more  | Finger width in um |
| `-length`    | 0.5     | 0.13 um or more | Gate length in um |
| `-reference` | 1       | 1 or more       | Reference units of two fingers |
| `-output`    | 8       | at least `-reference`, not both odd | Output units of two fingers |
| `-ring`      | 0.5     | 0.40 um or more | Width of the substrate ring |

The tiler returns `cell`, `bbox`, `pins`, `rings`, `order` (the unit order as R and O), `reference`, `output`, `fingers`, `width` and `length`. The manifest written from it gives the guard-ring check its ring.

## 2. Sizing

The tail must hold its current with its drain as low as 0.2 V, because the tail node sits at vdd less the Vgs of the pair. It must also keep its output current nearly constant as that node moves between corners and over the oscillation cycle. Both aims favour a low reference current density, which lowers Vgs and the saturation voltage, and a long channel, which raises the output resistance. At a fixed finger width a longer channel defeats the first aim, since the larger Vgs then pushes the output toward triode at 0.2 V.

The sweep `sizing/mirror_sweep.sp`, run by `make sizing` at commit 6a8d380 on the schematic devices of a 2:48 mirror, gives the worst change over 0.2 V to 0.6 V (over the nominal 2.4 mA) of the three corners below.

| L (um) | Finger 2 um (%) | Finger 4 um (%) | Finger 8 um (%) |
|--------|-----------------|-----------------|-----------------|
| 0.5    | 19.3            | 24.5            | 31.1            |
| 1      | 21.4            | 16.8            | 21.5            |
| 2      | 31.8            | 20.6            | 14.5            |

L = 1 um with 4 um fingers is chosen for the tail. Only L = 2 um with 8 um fingers does better, at four times the gate area and the gate capacitance on the bias node.

mirror_1x8 and mirror_2x48 bracket the choice. mirror_1x8 runs its reference at 25 uA per um of width at L = 0.5 um, and mirror_2x48 at 6.25 uA per um at L = 1 um. The table below gives the schematic figures of both at every corner, from `signoff sim signoff/primitives.toml ratio --schematic --corner NAME` at commit 87bc0ca. The drop at 0.2 V is the output current at 0.2 V against its value at the reference's own drain voltage.

| Cell        | Corner | Vref (V) | Drop at 0.2 V (%) | Change 0.2 V to 0.6 V (%) | gm/Id (1/V) |
|-------------|--------|----------|-------------------|---------------------------|-------------|
| mirror_1x8  | tt     | 0.564    | -16.8             | 17.8                      | 6.70        |
| mirror_1x8  | slow   | 0.623    | -23.3             | 22.8                      | 5.11        |
| mirror_1x8  | fast   | 0.514    | -13.9             | 16.6                      | 8.11        |
| mirror_2x48 | tt     | 0.431    | -9.9              | 15.4                      | 9.35        |
| mirror_2x48 | slow   | 0.461    | -12.8             | 16.5                      | 6.99        |
| mirror_2x48 | fast   | 0.398    | -9.2              | 16.8                      | 11.59       |

The tail's sizing keeps more than 87 % of its current at 0.2 V at every corner and holds the change over 0.2 V to 0.6 V near 16 %. mirror_2x60 and mirror_2x70 run at the same current density, so their schematic Vref, change and gm/Id equal those of mirror_2x48 to the printed digits, and their currents scale by 30/24 and 35/24. Its larger gm/Id also costs some matching, which the larger area repays (section 4).

## 3. Figures

The ratio bench feeds each instance 100 uA from vdd into ref and holds out with a voltage source. An operating point gives the reference's drain voltage, the hold source is set to it, and a second operating point gives the ratio error, (Iout / (N x 100 uA) - 1) x 100. A 2 uA step of the reference current gives gm/Id of the output device. A DC sweep of the hold source from 0.2 V to 0.6 V gives the change of the output current, over its value at the reference's drain voltage.

Every figure of mirror_1x8 and mirror_2x48 below is from commit 87bc0ca. Those of mirror_2x60 and mirror_2x70 are from the same commands on base commit adc0a08 with the two instances added, a tree on which the figures of the first two instances came out unchanged. The schematic figures are from `signoff sim signoff/primitives.toml ratio --schematic --corner NAME`, and the extracted ones from `signoff sim signoff/primitives.toml ratio --corner NAME`, which simulates Magic's extraction of the layout with wiring resistance and capacitance.

### 3.1 Ratio error

The ratio error at the reference's own drain voltage is listed below with its row.

| Cell        | Netlist   | tt (%)   | slow (%) | fast (%) | Row (%)      |
|-------------|-----------|----------|----------|----------|--------------|
| mirror_1x8  | schematic | -8.4e-5  | -4.2e-5  | -1.2e-4  | -0.5 to 0.5  |
| mirror_1x8  | extracted | -0.097   | -0.075   | -0.116   | -0.5 to 0.5  |
| mirror_2x48 | schematic | -4.5e-4  | -2.5e-4  | -8.0e-4  | -0.5 to 0.5  |
| mirror_2x48 | extracted | 0.074    | 0.052    | 0.094    | -0.5 to 0.5  |
| mirror_2x60 | schematic | -5.6e-4  | -3.1e-4  | -9.9e-4  | -0.5 to 0.5  |
| mirror_2x60 | extracted | 0.041    | 0.025    | 0.056    | -0.5 to 0.5  |
| mirror_2x70 | schematic | -6.8e-4  | -3.5e-4  | -1.2e-3  | -0.5 to 0.5  |
| mirror_2x70 | extracted | 0.009    | -0.001   | 0.018    | -0.5 to 0.5  |

With both drains at one voltage the schematic leaves no error. The extracted error comes from the wiring, chiefly the drop along the output bus, which lowers the drain voltage of the output devices far from the pin. With the 1.5 um bus and the pin at the centre it stays under 0.12 % at every corner. The first layout of mirror_2x48, with a 0.5 um bus fed from its left end, measured -0.57 % at tt and -0.66 % at fast in the same bench. The error falls by about 0.03 points from each tail to the next larger one (0.074 %, 0.041 % and 0.009 % at tt), which fits a longer output bus that carries more current.

### 3.2 Output current change

The output current at both ends of the sweep, and its change over the sweep, are listed below with the row.

| Cell        | Netlist   | Corner | Iout at 0.2 V (mA) | Iout at 0.6 V (mA) | Change (%) | Row (%)    |
|-------------|-----------|--------|--------------------|--------------------|------------|------------|
| mirror_1x8  | schematic | tt     | 0.6655             | 0.8080             | 17.81      | 25 or less |
| mirror_1x8  | schematic | slow   | 0.6135             | 0.7957             | 22.77      | 25 or less |
| mirror_1x8  | schematic | fast   | 0.6888             | 0.8214             | 16.59      | 25 or less |
| mirror_1x8  | extracted | tt     | 0.6636             | 0.8071             | 17.95      | 25 or less |
| mirror_1x8  | extracted | slow   | 0.6111             | 0.7950             | 23.00      | 25 or less |
| mirror_1x8  | extracted | fast   | 0.6873             | 0.8203             | 16.65      | 25 or less |
| mirror_2x48 | schematic | tt     | 2.1624             | 2.5318             | 15.39      | 20 or less |
| mirror_2x48 | schematic | slow   | 2.0936             | 2.4894             | 16.49      | 20 or less |
| mirror_2x48 | schematic | fast   | 2.1788             | 2.5830             | 16.84      | 20 or less |
| mirror_2x48 | extracted | tt     | 2.1599             | 2.5325             | 15.52      | 20 or less |
| mirror_2x48 | extracted | slow   | 2.0850             | 2.4898             | 16.86      | 20 or less |
| mirror_2x48 | extracted | fast   | 2.1782             | 2.5841             | 16.90      | 20 or less |
| mirror_2x60 | schematic | tt     | 2.7030             | 3.1648             | 15.39      | 20 or less |
| mirror_2x60 | schematic | slow   | 2.6170             | 3.1118             | 16.49      | 20 or less |
| mirror_2x60 | schematic | fast   | 2.7235             | 3.2288             | 16.84      | 20 or less |
| mirror_2x60 | extracted | tt     | 2.6974             | 3.1645             | 15.56      | 20 or less |
| mirror_2x60 | extracted | slow   | 2.6017             | 3.1112             | 16.98      | 20 or less |
| mirror_2x60 | extracted | fast   | 2.7208             | 3.2287             | 16.92      | 20 or less |
| mirror_2x70 | schematic | tt     | 3.1535             | 3.6922             | 15.39      | 20 or less |
| mirror_2x70 | schematic | slow   | 3.0532             | 3.6304             | 16.49      | 20 or less |
| mirror_2x70 | schematic | fast   | 3.1775             | 3.7669             | 16.84      | 20 or less |
| mirror_2x70 | extracted | tt     | 3.1442             | 3.6905             | 15.61      | 20 or less |
| mirror_2x70 | extracted | slow   | 3.0301             | 3.6287             | 17.10      | 20 or less |
| mirror_2x70 | extracted | fast   | 3.1721             | 3.7653             | 16.94      | 20 or less |

The extracted change lies within 0.7 points of the schematic's, and the gap grows with the output count. The worst case of mirror_2x48 is 16.90 % at the fast corner, 3.1 points under its row, and that of mirror_2x70 is 17.10 % at the slow corner. The VCO's own current and amplitude rows judge the effect of this change at each corner.

### 3.3 Operating point

The reference's drain voltage and gm/Id of the output device are listed below. The mismatch estimate of section 4 uses the schematic gm/Id at tt.

| Cell        | Netlist   | Vref tt (V) | Vref slow (V) | Vref fast (V) | gm/Id tt (1/V) | gm/Id slow (1/V) | gm/Id fast (1/V) |
|-------------|-----------|-------------|---------------|---------------|----------------|------------------|------------------|
| mirror_1x8  | schematic | 0.5641      | 0.6226        | 0.5145        | 6.699          | 5.110            | 8.107            |
| mirror_1x8  | extracted | 0.5647      | 0.6232        | 0.5151        | 6.664          | 5.089            | 8.056            |
| mirror_2x48 | schematic | 0.4308      | 0.4613        | 0.3982        | 9.349          | 6.989            | 11.594           |
| mirror_2x48 | extracted | 0.4326      | 0.4631        | 0.3999        | 9.196          | 6.903            | 11.361           |
| mirror_2x60 | schematic | 0.4308      | 0.4613        | 0.3982        | 9.349          | 6.989            | 11.594           |
| mirror_2x60 | extracted | 0.4329      | 0.4634        | 0.4003        | 9.164          | 6.884            | 11.312           |
| mirror_2x70 | schematic | 0.4308      | 0.4613        | 0.3982        | 9.349          | 6.989            | 11.594           |
| mirror_2x70 | extracted | 0.4332      | 0.4637        | 0.4006        | 9.137          | 6.869            | 11.271           |

## 4. Mismatch

The mismatch rows run the ratio bench at tt with the kit's mismatch models and 40 fixed seeds. Each row judges the mean of the ratio error plus and minus three sigma, so the systematic error of section 3.1 is inside it.

The estimate is computed by `tclsh sizing/mirror_pelgrom.tcl` (commit 87bc0ca), which reads the kit's lv NMOS mismatch parameters and the device sizes of the schematics, and takes gm/Id at tt from section 3.3. The kit gives every device instance its own threshold shift and mobility factor, each with a sigma that scales as 1/sqrt(W L), and its own width and length errors, which do not scale with area. The parameters are listed below.

| Parameter                 | Value  | Use |
|---------------------------|--------|-----|
| sg13g2_lv_nmos_delvto_mm  | 0.0039 | AVT, 3.9 mV um, so sigma(Vt) = AVT / sqrt(W L) |
| sg13g2_lv_nmos_factuo_mm  | 0.005  | Mobility factor, 0.5 % um over sqrt(W L) |
| sg13g2_lv_nmos_dw_mm      | 4e-9   | Width error of 4 nm on the whole width |
| sg13g2_lv_nmos_dl_mm      | 2e-9   | Length error of 2 nm |

The reference and the output are independent, so sigma(dI/I)^2 = (gm/Id)^2 (sigma(Vt,ref)^2 + sigma(Vt,out)^2) plus the beta terms of both devices, each (factuo / sqrt(W L))^2 + (dw / W)^2 + (dl / L)^2. The global process spreads of the kit's statistical library move both devices together and drop out of the ratio.

The estimate and the simulated figures are listed below as 3-sigma spreads, the half-width of the band that the row judges. The extracted figure at 40 seeds is the row's own, from `signoff run signoff/primitives.toml`. The schematic figure at 40 seeds is from `signoff sim signoff/primitives.toml ratio --schematic --samples 40`, and those at 200 seeds from `signoff sim signoff/primitives.toml ratio --samples 200`, with and without `--schematic`. Those of mirror_1x8 and mirror_2x48 are at commit 87bc0ca, and those of mirror_2x60 and mirror_2x70 at base commit adc0a08 with the two instances added, where the runs repeated the figures of the first two exactly.

| Cell        | Estimate (%) | Schematic, 40 seeds (%) | Extracted, 40 seeds (%) | Schematic, 200 seeds (%) | Extracted, 200 seeds (%) | Row band (%) |
|-------------|--------------|-------------------------|-------------------------|--------------------------|--------------------------|--------------|
| mirror_1x8  | 6.23         | 5.19                    | 4.40                    | 5.96                     | 5.82                     | -8 to 8      |
| mirror_2x48 | 2.94         | 2.83                    | 3.23                    | 3.03                     | 2.92                     | -4.5 to 4.5  |
| mirror_2x60 | 2.93         | 3.17                    | 2.95                    | 2.82                     | 3.07                     | -4.5 to 4.5  |
| mirror_2x70 | 2.93         | 3.11                    | 2.64                    | 3.00                     | 2.84                     | -4.5 to 4.5  |

The row's own figures, the mean minus and plus three sigma on the extracted netlists at 40 seeds, are -4.81 % and 3.99 % for mirror_1x8, -2.97 % and 3.48 % for mirror_2x48, -3.13 % and 2.78 % for mirror_2x60 and -2.53 % and 2.75 % for mirror_2x70.

The threshold term is most of the spread. Alone it gives a sigma of 1.96 % for mirror_1x8, against 2.08 % with the beta terms, and 0.93 % for mirror_2x48, against 0.98 %. mirror_2x60 and mirror_2x70 share that reference, whose area of 16 um2 carries most of the spread, so a larger output barely lowers their estimate. The tolerance between the estimate and a simulated spread is 30 %, which catches a factor of 2 and a factor of sqrt 2. At 40 seeds the three tails agree within 10 % on both netlists, and at 200 seeds within 5 %. mirror_1x8 is 20 % above the schematic figure and 42 % above the extracted figure at 40 seeds. That figure is low by chance. A spread measured on 40 samples is uncertain by about 11 % of itself at one sigma, and the 200-seed figures of the same netlists agree with the estimate within 7 %.

The extracted netlist has one device per finger, so its width and length errors average over the fingers and its spread is a little lower than the schematic's. The estimate in that form is 6.07 % for mirror_1x8 and 2.84 % for mirror_2x48, and 2.83 % for mirror_2x60 and 2.82 % for mirror_2x70, worked by hand with each finger as its own device.

## 5. Crossing corners

The ratio bench was run once at each crossing corner of the specification, outside CI, as `signoff sim signoff/primitives_crossings.toml ratio --corner NAME --samples 0` at commit 87bc0ca. Every row held. The extracted figures are listed below.

| Corner           | Ratio error 1x8 (%) | Ratio error 2x48 (%) | Change 1x8 (%) | Change 2x48 (%) | Vref 2x48 (V) |
|------------------|---------------------|----------------------|----------------|-----------------|---------------|
| slow_cold        | -0.110              | 0.094                | 15.91          | 16.37           | 0.489         |
| fast_hot_low     | -0.078              | 0.047                | 23.56          | 17.05           | 0.372         |
| slow_mos_fast_rc | -0.095              | 0.074                | 17.60          | 15.32           | 0.478         |
| fast_mos_slow_rc | -0.098              | 0.072                | 18.23          | 15.69           | 0.389         |

The widest output current change of the tail, 17.05 %, is at fast_hot_low, where the low supply and the high temperature meet. mirror_1x8 comes closest to its row there, at 23.56 % against 25 %.

mirror_2x60 and mirror_2x70 were run by the same command on base commit adc0a08 with the two instances added. Every row held, and their extracted figures are listed below.

| Corner           | Ratio error 2x60 (%) | Ratio error 2x70 (%) | Change 2x60 (%) | Change 2x70 (%) | Vref 2x70 (V) |
|------------------|----------------------|----------------------|-----------------|-----------------|---------------|
| slow_cold        | 0.060                | 0.026                | 16.39           | 16.41           | 0.489         |
| fast_hot_low     | 0.016                | -0.016               | 17.18           | 17.30           | 0.373         |
| slow_mos_fast_rc | 0.044                | 0.013                | 15.37           | 15.41           | 0.479         |
| fast_mos_slow_rc | 0.038                | 0.004                | 15.73           | 15.78           | 0.389         |

The widest change of the three tails is 17.30 %, for mirror_2x70 at fast_hot_low, 2.7 points under its row.

## 6. Tail current

The band-plan search of the tuning study takes the tail current of each candidate tail at every corner from the ratio bench. With 100 uA into ref, the bench sweeps the output node from 0.1 V to 1.0 V in one `.dc` analysis and prints the output current in mA every 50 mV (`iout_ma_v0300_mirror_2x60` and so on). That range holds the VCO's tail node over the candidate pairs, the corners and tail currents from 0.5 mA to 4.0 mA, which the pair table places between 0.12 V (4.0 mA in xpair_2x16 at slow_cold) and 0.77 V (0.5 mA in xpair_2x24_w2 at fast). `tclsh sizing/tune_data.tcl -kind mirror` runs `signoff sim signoff/primitives_crossings.toml ratio --corner NAME --samples 0` at the seven corners and writes `sizing/tune/mirror_CORNER.txt`, which also holds Vref and the ratio error of each tail.

Up to commit cdc5fae the bench set the output node to 0.2 V to 0.7 V in 0.1 V steps, each point an operating point of its own. The extracted currents of that command at cdc5fae are listed below. The sweep of commit 30a658c gives the same currents at those six voltages within 0.10 % (mirror_2x70 at 0.4 V at fast_hot_low), which is ngspice's relative tolerance.

| Corner           | Tail | 0.2 V (mA) | 0.3 V (mA) | 0.4 V (mA) | 0.5 V (mA) | 0.6 V (mA) | 0.7 V (mA) |
|------------------|------|------------|------------|------------|------------|------------|------------|
| tt               | 2x48 | 2.160      | 2.281      | 2.374      | 2.457      | 2.533      | 2.602      |
| tt               | 2x60 | 2.697      | 2.850      | 2.966      | 3.070      | 3.164      | 3.252      |
| tt               | 2x70 | 3.144      | 3.323      | 3.459      | 3.580      | 3.690      | 3.792      |
| slow             | 2x48 | 2.085      | 2.269      | 2.355      | 2.426      | 2.490      | 2.547      |
| slow             | 2x60 | 2.602      | 2.835      | 2.943      | 3.032      | 3.111      | 3.183      |
| slow             | 2x70 | 3.030      | 3.306      | 3.432      | 3.536      | 3.629      | 3.713      |
| fast             | 2x48 | 2.178      | 2.298      | 2.402      | 2.497      | 2.584      | 2.664      |
| fast             | 2x60 | 2.721      | 2.871      | 3.001      | 3.120      | 3.229      | 3.329      |
| fast             | 2x70 | 3.172      | 3.347      | 3.500      | 3.638      | 3.765      | 3.883      |
| slow_cold        | 2x48 | 2.103      | 2.219      | 2.320      | 2.412      | 2.496      | 2.574      |
| slow_cold        | 2x60 | 2.627      | 2.772      | 2.899      | 3.014      | 3.119      | 3.216      |
| slow_cold        | 2x70 | 3.063      | 3.233      | 3.381      | 3.515      | 3.637      | 3.751      |
| fast_hot_low     | 2x48 | 2.151      | 2.336      | 2.423      | 2.495      | 2.560      | 2.619      |
| fast_hot_low     | 2x60 | 2.683      | 2.918      | 3.028      | 3.118      | 3.199      | 3.272      |
| fast_hot_low     | 2x70 | 3.125      | 3.402      | 3.531      | 3.636      | 3.731      | 3.817      |
| slow_mos_fast_rc | 2x48 | 2.125      | 2.245      | 2.337      | 2.419      | 2.493      | 2.562      |
| slow_mos_fast_rc | 2x60 | 2.654      | 2.805      | 2.920      | 3.022      | 3.116      | 3.202      |
| slow_mos_fast_rc | 2x70 | 3.094      | 3.271      | 3.405      | 3.525      | 3.634      | 3.734      |
| fast_mos_slow_rc | 2x48 | 2.196      | 2.318      | 2.412      | 2.496      | 2.572      | 2.643      |
| fast_mos_slow_rc | 2x60 | 2.742      | 2.896      | 3.013      | 3.118      | 3.214      | 3.302      |
| fast_mos_slow_rc | 2x70 | 3.196      | 3.376      | 3.514      | 3.637      | 3.748      | 3.851      |

Between 0.3 V and 0.5 V every tail stays within -7.6 % and +4.0 % of N x 100 uA over the seven corners. At 0.2 V the output device leaves saturation, and mirror_2x70 at slow gives 13.4 % under its ratio, while at 0.7 V mirror_2x48 at fast gives 11.0 % over it. The reference current itself is taken as exact here, so the bias generator's own spread adds to these figures.

Mismatch adds a spread at each corner. The 3-sigma spread at tt of the current at 0.4 V is listed below, from the 200 sample logs of `signoff sim signoff/primitives.toml ratio --samples 200` on the extracted netlists, at the same base.

| Cell        | Mean at 0.4 V (mA) | 3 sigma (mA) | 3 sigma (%) |
|-------------|--------------------|--------------|-------------|
| mirror_2x48 | 2.376              | 0.067        | 2.83        |
| mirror_2x60 | 2.962              | 0.088        | 2.98        |
| mirror_2x70 | 3.464              | 0.095        | 2.74        |

The spread at 0.3 V and 0.5 V differs from that at 0.4 V by less than 0.1 point.

The bench was checked by hand at one point. At tt mirror_2x60 has a ratio error of 0.0415 % at Vref = 0.4329 V, so it must carry 30 x 100 uA x 1.000415 = 3.0012 mA at that voltage. Linear interpolation between its printed currents at 0.4 V and 0.5 V (2.9659 mA and 3.0698 mA) gives 3.0001 mA there, 0.04 % low. The schematic shows the same 0.04 % between the interpolated and the exact current, which is the curvature of the output characteristic over 0.1 V.

### 6.1 Wider tail range

A trimmed tail runs well under 2 mA at the fast and typical corners, where the tail node rises toward 0.8 V, and the largest tail at slow_cold pulls the node near 0.1 V. The table below gives the currents at the ends of the swept range, from `tclsh sizing/tune_data.tcl -kind mirror` at commit 30a658c (`sizing/tune/mirror_CORNER.txt`).

| Corner           | Tail | 0.10 V (mA) | 0.15 V (mA) | 0.80 V (mA) | 0.90 V (mA) | 1.00 V (mA) |
|------------------|------|-------------|-------------|-------------|-------------|-------------|
| tt               | 2x48 | 1.673       | 2.020       | 2.667       | 2.727       | 2.784       |
| tt               | 2x60 | 2.081       | 2.519       | 3.333       | 3.408       | 3.479       |
| tt               | 2x70 | 2.416       | 2.933       | 3.887       | 3.975       | 4.058       |
| slow             | 2x48 | 1.430       | 1.843       | 2.601       | 2.651       | 2.697       |
| slow             | 2x60 | 1.778       | 2.297       | 3.251       | 3.312       | 3.370       |
| slow             | 2x70 | 2.064       | 2.671       | 3.791       | 3.863       | 3.931       |
| fast             | 2x48 | 1.837       | 2.090       | 2.740       | 2.810       | 2.876       |
| fast             | 2x60 | 2.286       | 2.608       | 3.424       | 3.511       | 3.593       |
| fast             | 2x70 | 2.655       | 3.039       | 3.993       | 4.095       | 4.191       |
| slow_cold        | 2x48 | 1.769       | 2.017       | 2.647       | 2.715       | 2.778       |
| slow_cold        | 2x60 | 2.202       | 2.517       | 3.308       | 3.392       | 3.472       |
| slow_cold        | 2x70 | 2.559       | 2.933       | 3.858       | 3.956       | 4.049       |
| fast_hot_low     | 2x48 | 1.481       | 1.905       | 2.673       | 2.724       | 2.771       |
| fast_hot_low     | 2x60 | 1.841       | 2.374       | 3.341       | 3.404       | 3.462       |
| fast_hot_low     | 2x70 | 2.137       | 2.760       | 3.896       | 3.970       | 4.038       |
| slow_mos_fast_rc | 2x48 | 1.644       | 1.987       | 2.626       | 2.686       | 2.742       |
| slow_mos_fast_rc | 2x60 | 2.045       | 2.478       | 3.282       | 3.356       | 3.426       |
| slow_mos_fast_rc | 2x70 | 2.374       | 2.885       | 3.828       | 3.914       | 3.996       |
| fast_mos_slow_rc | 2x48 | 1.704       | 2.055       | 2.709       | 2.770       | 2.827       |
| fast_mos_slow_rc | 2x60 | 2.120       | 2.563       | 3.385       | 3.461       | 3.533       |
| fast_mos_slow_rc | 2x70 | 2.461       | 2.984       | 3.948       | 4.037       | 4.120       |

Above 0.7 V the output keeps rising with its drain voltage, and at 1.0 V mirror_2x48 at fast gives 19.8 % over its ratio. A tail whose node rises by 0.5 V between a large and a small trim code therefore does not scale with the code alone, and the study must read the current at the node's own voltage, as it does.

### 6.2 Saturation edge

The output device leaves saturation where its Vds falls to the model's own Vdsat (`vdss` of the PSP model). The study bench `benches/tune/mirror_knee.sp` sweeps each tail's output from 0.1 V to 1.0 V in 10 mV steps on the schematics, with 100 uA into ref, and reads the output voltage and current at that point. The three tails share the reference's current density, so their output devices reach Vdsat at one voltage for each corner. The knee is set by temperature more than by process, 0.16 V at -40 C and 0.26 V at 125 C.

The table below gives the knee and the current there, from `signoff sim signoff/tune.toml tune_mirror_knee --corner NAME --schematic --samples 0` at commit 5eefcba (kept in `sizing/tune/mirror_knee.txt`). The last column lists the pairs whose tail node falls under the knee within 0.5 mA to 4.0 mA, with the tail current at which it does, from `tclsh sizing/mirror_knee.tcl` at commit c96b77a on the pair tables of commit 30a658c. Above that current the tail gives less than its ratio and falls faster as the node drops further.

| Corner           | Knee (V) | 2x48 (mA) | 2x60 (mA) | 2x70 (mA) | Pairs under the knee, from tail current |
|------------------|----------|-----------|-----------|-----------|-----------------------------------------|
| tt               | 0.197    | 2.158     | 2.697     | 3.147     | none                                    |
| slow             | 0.257    | 2.219     | 2.774     | 3.236     | xpair_2x16 2.23 mA, xpair_2x8_w2 2.50 mA, xpair_2x16_w15 3.56 mA |
| fast             | 0.160    | 2.117     | 2.646     | 3.087     | none                                    |
| slow_cold        | 0.161    | 2.044     | 2.556     | 2.981     | xpair_2x16 3.23 mA, xpair_2x8_w2 3.66 mA |
| fast_hot_low     | 0.255    | 2.282     | 2.853     | 3.329     | none                                    |
| slow_mos_fast_rc | 0.197    | 2.124     | 2.655     | 3.097     | none                                    |
| fast_mos_slow_rc | 0.196    | 2.192     | 2.740     | 3.197     | none                                    |

The first band plan's pair, xpair_2x8_w2, runs its tail mirror out of saturation at slow above 2.50 mA and at slow_cold above 3.66 mA. At tt, fast and the crossing corners every pair keeps its tail node above the knee up to 4.0 mA. The knees hold for 100 uA into ref. A tail fed with another reference current runs its output device at another current density and reaches Vdsat at another voltage, so the bench is run again at that reference once the bias cell sets it.
