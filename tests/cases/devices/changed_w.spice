* case: the base netlist with W of M5 changed from 6.5u to 7u
* generated from sizes.spice by tests/cases/devices/make_netlist.py
.subckt psr_enhancer VDD VOUT VSS
*.PININFO VDD:B VOUT:B VSS:B
xbias VDD VOUT VSS psr_ctat_bias
xstart VDD VOUT VSS psr_bias_startup
xclamp VDD VOUT VSS psr_output_clamp
xshift VDD VOUT VSS psr_level_shifter
xsinks VDD VOUT VSS psr_current_sinks
xfilter VDD VOUT VSS psr_lowpass_filter
xprecharge VDD VOUT VSS psr_filter_startup
xcomp VDD VOUT VSS psr_compensation
xbleed VDD VOUT VSS psr_bleeder
xdetect VDD VOUT VSS psr_load_step_detector
xpull VDD VOUT VSS psr_load_step_pulldown
XM8 m8_d m8_g VDD VDD sg13_lv_pmos w=210u l=0.2u ng=42 m=1
.ends

* expanding   symbol:  psr_ctat_bias.sym # of pins=3
.subckt psr_ctat_bias VDD VOUT VSS
*.PININFO VDD:B VOUT:B VSS:B
XM1 m1_d m1_g VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XM2 m2_d m2_g VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4 m=1
XM3 m3_d m3_g VDD VDD sg13_lv_pmos w=0.51u l=4u ng=1 m=1
XM4 m4_d m4_g VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4 m=1
XM15 m15_d m15_g VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=1
XM16 m16_d m16_g VSS VSS sg13_lv_nmos w=16u l=4u ng=2 m=1
XM17 m17_d m17_g VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=1
XM18 m18_d m18_g VSS VSS sg13_lv_nmos w=16u l=4u ng=2 m=1
.ends

* expanding   symbol:  psr_bias_startup.sym # of pins=3
.subckt psr_bias_startup VDD VOUT VSS
*.PININFO VDD:B VOUT:B VSS:B
XM20 m20_d m20_g VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XM21 m21_d m21_g VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XC1 c1_p VSS cap_cmim w=8e-6 l=8e-6 m=1
.ends

* expanding   symbol:  psr_output_clamp.sym # of pins=3
.subckt psr_output_clamp VDD VOUT VSS
*.PININFO VDD:B VOUT:B VSS:B
XM5 m5_d m5_g VDD VDD sg13_hv_pmos w=7u l=0.5u ng=1 m=1
XM6 m6_d m6_g VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4 m=1
XM7 m7_d m7_g VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4 m=1
.ends

* expanding   symbol:  psr_level_shifter.sym # of pins=3
.subckt psr_level_shifter VDD VOUT VSS
*.PININFO VDD:B VOUT:B VSS:B
XM9 m9_d m9_g VDD VDD sg13_lv_pmos w=20u l=2u ng=2 m=1
XM10 m10_d m10_g VDD VDD sg13_hv_pmos w=12u l=0.5u ng=2 m=1
.ends

* expanding   symbol:  psr_current_sinks.sym # of pins=3
.subckt psr_current_sinks VDD VOUT VSS
*.PININFO VDD:B VOUT:B VSS:B
XM11 m11_d m11_g VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=1
XM12 m12_d m12_g VSS VSS sg13_lv_nmos w=32u l=4u ng=4 m=1
XM13 m13_d m13_g VSS VSS sg13_lv_nmos w=4u l=4u ng=1 m=1
XM14 m14_d m14_g VSS VSS sg13_lv_nmos w=32u l=4u ng=4 m=1
.ends

* expanding   symbol:  psr_lowpass_filter.sym # of pins=3
.subckt psr_lowpass_filter VDD VOUT VSS
*.PININFO VDD:B VOUT:B VSS:B
XMR1 mr1_d mr1_g VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 m=1
XMR2 mr2_d mr2_g VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 m=1
XMR3 mr3_d mr3_g VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 m=1
XMR4 mr4_d mr4_g VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 m=1
XMR5 mr5_d mr5_g VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 m=1
XMC mc_p VSS cap_cmim w=52e-6 l=52e-6 m=1
.ends

* expanding   symbol:  psr_filter_startup.sym # of pins=3
.subckt psr_filter_startup VDD VOUT VSS
*.PININFO VDD:B VOUT:B VSS:B
XM22 m22_d m22_g VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 m=1
XM23 m23_d m23_g VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM25 m25_d m25_g VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM27 m27_d m27_g VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM24 m24_d m24_g VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM26 m26_d m26_g VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM28 m28_d m28_g VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM29 m29_d m29_g VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM30 m30_d m30_g VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XC2 c2_p VSS cap_cmim w=26e-6 l=26e-6 m=1
.ends

* expanding   symbol:  psr_compensation.sym # of pins=3
.subckt psr_compensation VDD VOUT VSS
*.PININFO VDD:B VOUT:B VSS:B
XRM rm_a rm_b VSS rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XCM cm_p VSS cap_cmim w=46e-6 l=46e-6 m=1
XCC cc_p VSS cap_cmim w=41e-6 l=41e-6 m=1
.ends

* expanding   symbol:  psr_bleeder.sym # of pins=3
.subckt psr_bleeder VDD VOUT VSS
*.PININFO VDD:B VOUT:B VSS:B
XMB1 mb1_d mb1_g VSS VSS sg13_lv_nmos w=14u l=4u ng=2 m=1
XMB2 mb2_d mb2_g VSS VSS sg13_lv_nmos w=56u l=4u ng=7 m=1
.ends

* expanding   symbol:  psr_load_step_detector.sym # of pins=3
.subckt psr_load_step_detector VDD VOUT VSS
*.PININFO VDD:B VOUT:B VSS:B
XMD1 md1_d md1_g VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4 m=1
XMD2 md2_d md2_g VSS VSS sg13_hv_nmos w=6u l=4u ng=12 m=1
XMD3 md3_d md3_g VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1
XMD4 md4_d md4_g VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 m=1
XMD5 md5_d md5_g VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XCH ch_p VSS cap_cmim w=16e-6 l=16e-6 m=1
XMD6 md6_d md6_g VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
.ends

* expanding   symbol:  psr_load_step_pulldown.sym # of pins=3
.subckt psr_load_step_pulldown VDD VOUT VSS
*.PININFO VDD:B VOUT:B VSS:B
XMF1 mf1_d mf1_g VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMF2 mf2_d mf2_g VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XMF3 mf3_d mf3_g VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMF4 mf4_d mf4_g VSS VSS sg13_lv_nmos w=3u l=0.5u ng=1 m=1
XMF5 mf5_d mf5_g VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1
XMF6 mf6_d mf6_g VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XMF7 mf7_d mf7_g VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XCK ck_p VSS cap_cmim w=26e-6 l=26e-6 m=1
.ends
