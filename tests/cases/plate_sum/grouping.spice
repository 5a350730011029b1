* ------------------------------------------------------------------
* grouping.spice   One plate net with capacitors to five other nets
* ------------------------------------------------------------------
* Written by hand in the form ext2spice writes. By hand, pp0 holds
* vss 2.5 + 1.25 = 3.75 fF, pn0 4 + 1.5 = 5.5 fF, tankp 0.75 fF,
* code0 0.125 fF and a_n3550_26580# 0 fF, 10.125 fF in all. C7 is a
* short on pp0 and C6 does not touch it.

.subckt bank_flat code0 tankp tankn vss
X0 pn0 code0 pp0 vss sg13_lv_nmos ad=4.76p pd=28.68u as=4.76p ps=28.68u w=14u l=0.13u
X1 tankp pp0 cap_cmim l=3.5u w=3.5u
X2 a_n3730_29340# pp0 vss rppd l=13.8u w=0.5u
C0 pp0 vss 2.5f
C1 vss pp0 1.25f $ **FLOATING
C2 pp0 pn0 0.004p
C3 pn0 pp0 1.5e-15
C4 tankp pp0 0.75f
C5 pp0 code0 0.125f
C6 pn0 vss 9f
C7 pp0 pp0 3f
C8 a_n3550_26580# pp0 0
.ends
