* ------------------------------------------------------------------
* capbank_4b.spice   4-bit MIM bank, 3.5 um units, 14 um switches
* ------------------------------------------------------------------

.subckt capbank_4b tankp tankn code0 code1 code2 code3 vdd vss

* bit 0, 1 slice
XCP0_0 tankp pp0 cap_cmim w=3.5u l=3.5u
XCN0_0 tankn pn0 cap_cmim w=3.5u l=3.5u
XMS0_0 pp0 code0 pn0 vss sg13_lv_nmos w=14u l=0.13u ng=1
XRP0_0 pp0 bias0 vss rppd w=0.5u l=124.2u
XRN0_0 pn0 bias0 vss rppd w=0.5u l=124.2u

* bit 1, 2 slices
XCP1_0 tankp pp1 cap_cmim w=3.5u l=3.5u
XCN1_0 tankn pn1 cap_cmim w=3.5u l=3.5u
XMS1_0 pp1 code1 pn1 vss sg13_lv_nmos w=14u l=0.13u ng=1
XRP1_0 pp1 bias1 vss rppd w=0.5u l=124.2u
XRN1_0 pn1 bias1 vss rppd w=0.5u l=124.2u
XCP1_1 tankp pp1 cap_cmim w=3.5u l=3.5u
XCN1_1 tankn pn1 cap_cmim w=3.5u l=3.5u
XMS1_1 pp1 code1 pn1 vss sg13_lv_nmos w=14u l=0.13u ng=1
XRP1_1 pp1 bias1 vss rppd w=0.5u l=124.2u
XRN1_1 pn1 bias1 vss rppd w=0.5u l=124.2u

* bit 2, 4 slices
XCP2_0 tankp pp2 cap_cmim w=3.5u l=3.5u
XCN2_0 tankn pn2 cap_cmim w=3.5u l=3.5u
XMS2_0 pp2 code2 pn2 vss sg13_lv_nmos w=14u l=0.13u ng=1
XRP2_0 pp2 bias2 vss rppd w=0.5u l=124.2u
XRN2_0 pn2 bias2 vss rppd w=0.5u l=124.2u
XCP2_1 tankp pp2 cap_cmim w=3.5u l=3.5u
XCN2_1 tankn pn2 cap_cmim w=3.5u l=3.5u
XMS2_1 pp2 code2 pn2 vss sg13_lv_nmos w=14u l=0.13u ng=1
XRP2_1 pp2 bias2 vss rppd w=0.5u l=124.2u
XRN2_1 pn2 bias2 vss rppd w=0.5u l=124.2u
XCP2_2 tankp pp2 cap_cmim w=3.5u l=3.5u
XCN2_2 tankn pn2 cap_cmim w=3.5u l=3.5u
XMS2_2 pp2 code2 pn2 vss sg13_lv_nmos w=14u l=0.13u ng=1
XRP2_2 pp2 bias2 vss rppd w=0.5u l=124.2u
XRN2_2 pn2 bias2 vss rppd w=0.5u l=124.2u
XCP2_3 tankp pp2 cap_cmim w=3.5u l=3.5u
XCN2_3 tankn pn2 cap_cmim w=3.5u l=3.5u
XMS2_3 pp2 code2 pn2 vss sg13_lv_nmos w=14u l=0.13u ng=1
XRP2_3 pp2 bias2 vss rppd w=0.5u l=124.2u
XRN2_3 pn2 bias2 vss rppd w=0.5u l=124.2u

* bit 3, 8 slices
XCP3_0 tankp pp3 cap_cmim w=3.5u l=3.5u
XCN3_0 tankn pn3 cap_cmim w=3.5u l=3.5u
XMS3_0 pp3 code3 pn3 vss sg13_lv_nmos w=14u l=0.13u ng=1
XRP3_0 pp3 bias3 vss rppd w=0.5u l=124.2u
XRN3_0 pn3 bias3 vss rppd w=0.5u l=124.2u
XCP3_1 tankp pp3 cap_cmim w=3.5u l=3.5u
XCN3_1 tankn pn3 cap_cmim w=3.5u l=3.5u
XMS3_1 pp3 code3 pn3 vss sg13_lv_nmos w=14u l=0.13u ng=1
XRP3_1 pp3 bias3 vss rppd w=0.5u l=124.2u
XRN3_1 pn3 bias3 vss rppd w=0.5u l=124.2u
XCP3_2 tankp pp3 cap_cmim w=3.5u l=3.5u
XCN3_2 tankn pn3 cap_cmim w=3.5u l=3.5u
XMS3_2 pp3 code3 pn3 vss sg13_lv_nmos w=14u l=0.13u ng=1
XRP3_2 pp3 bias3 vss rppd w=0.5u l=124.2u
XRN3_2 pn3 bias3 vss rppd w=0.5u l=124.2u
XCP3_3 tankp pp3 cap_cmim w=3.5u l=3.5u
XCN3_3 tankn pn3 cap_cmim w=3.5u l=3.5u
XMS3_3 pp3 code3 pn3 vss sg13_lv_nmos w=14u l=0.13u ng=1
XRP3_3 pp3 bias3 vss rppd w=0.5u l=124.2u
XRN3_3 pn3 bias3 vss rppd w=0.5u l=124.2u
XCP3_4 tankp pp3 cap_cmim w=3.5u l=3.5u
XCN3_4 tankn pn3 cap_cmim w=3.5u l=3.5u
XMS3_4 pp3 code3 pn3 vss sg13_lv_nmos w=14u l=0.13u ng=1
XRP3_4 pp3 bias3 vss rppd w=0.5u l=124.2u
XRN3_4 pn3 bias3 vss rppd w=0.5u l=124.2u
XCP3_5 tankp pp3 cap_cmim w=3.5u l=3.5u
XCN3_5 tankn pn3 cap_cmim w=3.5u l=3.5u
XMS3_5 pp3 code3 pn3 vss sg13_lv_nmos w=14u l=0.13u ng=1
XRP3_5 pp3 bias3 vss rppd w=0.5u l=124.2u
XRN3_5 pn3 bias3 vss rppd w=0.5u l=124.2u
XCP3_6 tankp pp3 cap_cmim w=3.5u l=3.5u
XCN3_6 tankn pn3 cap_cmim w=3.5u l=3.5u
XMS3_6 pp3 code3 pn3 vss sg13_lv_nmos w=14u l=0.13u ng=1
XRP3_6 pp3 bias3 vss rppd w=0.5u l=124.2u
XRN3_6 pn3 bias3 vss rppd w=0.5u l=124.2u
XCP3_7 tankp pp3 cap_cmim w=3.5u l=3.5u
XCN3_7 tankn pn3 cap_cmim w=3.5u l=3.5u
XMS3_7 pp3 code3 pn3 vss sg13_lv_nmos w=14u l=0.13u ng=1
XRP3_7 pp3 bias3 vss rppd w=0.5u l=124.2u
XRN3_7 pn3 bias3 vss rppd w=0.5u l=124.2u

* code complements at half rail
XMN0 bias0 code0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP0 bias0 code0 vmid vmid sg13_lv_pmos w=1u l=0.13u ng=1
XMN1 bias1 code1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP1 bias1 code1 vmid vmid sg13_lv_pmos w=1u l=0.13u ng=1
XMN2 bias2 code2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP2 bias2 code2 vmid vmid sg13_lv_pmos w=1u l=0.13u ng=1
XMN3 bias3 code3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP3 bias3 code3 vmid vmid sg13_lv_pmos w=1u l=0.13u ng=1

* half-rail bias
XRT vdd vmid vss rppd w=0.5u l=124.2u
XRB vmid vss vss rppd w=0.5u l=124.2u
.ends capbank_4b
