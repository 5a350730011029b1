* ------------------------------------------------------------------
* capbank_3b.spice   3-bit MIM bank, 2.5 um units, 8 um switches
* ------------------------------------------------------------------

.subckt capbank_3b tankp tankn code0 code1 code2 vdd vss

* bit 0, 1 slice
XCP0_0 tankp pp0 cap_cmim w=2.5u l=2.5u
XCN0_0 tankn pn0 cap_cmim w=2.5u l=2.5u
XMS0_0 pp0 code0 pn0 vss sg13_lv_nmos w=8u l=0.13u ng=1
XRP0_0 pp0 bias0 vss rppd w=0.5u l=101.4u
XRN0_0 pn0 bias0 vss rppd w=0.5u l=101.4u

* bit 1, 2 slices
XCP1_0 tankp pp1 cap_cmim w=2.5u l=2.5u
XCN1_0 tankn pn1 cap_cmim w=2.5u l=2.5u
XMS1_0 pp1 code1 pn1 vss sg13_lv_nmos w=8u l=0.13u ng=1
XRP1_0 pp1 bias1 vss rppd w=0.5u l=101.4u
XRN1_0 pn1 bias1 vss rppd w=0.5u l=101.4u
XCP1_1 tankp pp1 cap_cmim w=2.5u l=2.5u
XCN1_1 tankn pn1 cap_cmim w=2.5u l=2.5u
XMS1_1 pp1 code1 pn1 vss sg13_lv_nmos w=8u l=0.13u ng=1
XRP1_1 pp1 bias1 vss rppd w=0.5u l=101.4u
XRN1_1 pn1 bias1 vss rppd w=0.5u l=101.4u

* bit 2, 4 slices
XCP2_0 tankp pp2 cap_cmim w=2.5u l=2.5u
XCN2_0 tankn pn2 cap_cmim w=2.5u l=2.5u
XMS2_0 pp2 code2 pn2 vss sg13_lv_nmos w=8u l=0.13u ng=1
XRP2_0 pp2 bias2 vss rppd w=0.5u l=101.4u
XRN2_0 pn2 bias2 vss rppd w=0.5u l=101.4u
XCP2_1 tankp pp2 cap_cmim w=2.5u l=2.5u
XCN2_1 tankn pn2 cap_cmim w=2.5u l=2.5u
XMS2_1 pp2 code2 pn2 vss sg13_lv_nmos w=8u l=0.13u ng=1
XRP2_1 pp2 bias2 vss rppd w=0.5u l=101.4u
XRN2_1 pn2 bias2 vss rppd w=0.5u l=101.4u
XCP2_2 tankp pp2 cap_cmim w=2.5u l=2.5u
XCN2_2 tankn pn2 cap_cmim w=2.5u l=2.5u
XMS2_2 pp2 code2 pn2 vss sg13_lv_nmos w=8u l=0.13u ng=1
XRP2_2 pp2 bias2 vss rppd w=0.5u l=101.4u
XRN2_2 pn2 bias2 vss rppd w=0.5u l=101.4u
XCP2_3 tankp pp2 cap_cmim w=2.5u l=2.5u
XCN2_3 tankn pn2 cap_cmim w=2.5u l=2.5u
XMS2_3 pp2 code2 pn2 vss sg13_lv_nmos w=8u l=0.13u ng=1
XRP2_3 pp2 bias2 vss rppd w=0.5u l=101.4u
XRN2_3 pn2 bias2 vss rppd w=0.5u l=101.4u

* code complements at half rail
XMN0 bias0 code0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP0 bias0 code0 vmid vmid sg13_lv_pmos w=1u l=0.13u ng=1
XMN1 bias1 code1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP1 bias1 code1 vmid vmid sg13_lv_pmos w=1u l=0.13u ng=1
XMN2 bias2 code2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP2 bias2 code2 vmid vmid sg13_lv_pmos w=1u l=0.13u ng=1

* half-rail bias
XRT vdd vmid vss rppd w=0.5u l=101.4u
XRB vmid vss vss rppd w=0.5u l=101.4u
.ends capbank_3b
