* ------------------------------------------------------------------
* pieces.spice   Bottom plate piece of a slice with its strip erased
* ------------------------------------------------------------------
* Written by hand in the form ext2spice writes. With r = 4/9 the own
* tank bus weighs 1 - 9/4 = -1.25 and the far one 1 + 9/4 = 3.25. By
* hand, pp0_0_plate holds 1 + 0.5 + 0.25 + 2 + 0.5 = 4.25 fF, and with
* pp* at 0 and pn* at 2 it weighs 1 + 0 + 0.5 - 2.5 + 1.625 = 0.625 fF.

.subckt bank_flat code0 tankp tankn vss
X1 tankp pp0_0_plate cap_cmim l=3.5u w=3.5u
X2 pn0_0_drain code0 pp0_0_drain vss sg13_lv_nmos ad=4.76p pd=28.68u as=4.76p ps=28.68u w=14u l=0.13u
C0 pp0_0_plate vss 1f
C1 pp0_0_drain pp0_0_plate 0.5f
C2 pp0_0_plate pn0_0_drain 0.25f
C3 tankp pp0_0_plate 2f
C4 pp0_0_plate tankn 0.5f
C5 pn0_0_drain vss 3f
.ends
