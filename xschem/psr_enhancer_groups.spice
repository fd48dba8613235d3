* group netlist of psr_enhancer: scripts/draw_schematics.py draws xschem/psr_*.sch and .sym from it
* sizes come from the device table as .param values

.subckt psr_ctat_bias VDD VSS G VBN
XM1 m1 G VDD VDD sg13_hv_pmos w={m1_w} l={m1_l} ng={m1_ng}
XM4 G G m1 VDD sg13_hv_pmos w={m4_w} l={m4_l} ng={m4_ng}
XM3 x G VDD VDD sg13_lv_pmos w={m3_w} l={m3_l} ng={m3_ng}
XM2 VBN G x x sg13_hv_pmos w={m2_w} l={m2_l} ng={m2_ng}
XM18 VBN VBN r17 VSS sg13_lv_nmos w={m18_w} l={m18_l} ng={m18_ng}
XM17 r17 VBN VSS VSS sg13_lv_nmos w={m17_w} l={m17_l} ng={m17_ng}
XM16 G VBN r15 VSS sg13_lv_nmos w={m16_w} l={m16_l} ng={m16_ng}
XM15 r15 VBN VSS VSS sg13_lv_nmos w={m15_w} l={m15_l} ng={m15_ng}
.ends

.subckt psr_bias_startup VDD VSS G VBN
XC1 VDD s cap_cmim w={c1_w} l={c1_l}
XM20 G s VSS VSS sg13_lv_nmos w={m20_w} l={m20_l} ng={m20_ng}
XM21 s VBN VSS VSS sg13_lv_nmos w={m21_w} l={m21_l} ng={m21_ng}
.ends

.subckt psr_output_clamp VDD VC1 VC2 VOUT D7
XM5 m5 VC1 VDD VDD sg13_hv_pmos w={m5_w} l={m5_l} ng={m5_ng}
XM6 VC1 VC1 m5 VDD sg13_hv_pmos w={m6_w} l={m6_l} ng={m6_ng}
XM7 D7 VC2 VOUT VOUT sg13_hv_pmos w={m7_w} l={m7_l} ng={m7_ng}
.ends

.subckt psr_level_shifter VDD VSS VC1 D7 G8
XM10 G8 VC1 VDD VDD sg13_hv_pmos w={m10_w} l={m10_l} ng={m10_ng}
XM9 VSS D7 G8 G8 sg13_lv_pmos w={m9_w} l={m9_l} ng={m9_ng}
.ends

.subckt psr_current_sinks VSS VBN VC1 D7 R11
XM14 VC1 VBN r13 VSS sg13_lv_nmos w={m14_w} l={m14_l} ng={m14_ng}
XM13 r13 VBN VSS VSS sg13_lv_nmos w={m13_w} l={m13_l} ng={m13_ng}
XM12 D7 VBN R11 VSS sg13_lv_nmos w={m12_w} l={m12_l} ng={m12_ng}
XM11 R11 VBN VSS VSS sg13_lv_nmos w={m11_w} l={m11_l} ng={m11_ng}
.ends

.subckt psr_pass_device VDD VOUT G8
XM8 VOUT G8 VDD VDD sg13_lv_pmos w={m8_w} l={m8_l} ng={m8_ng}
.ends

.subckt psr_lowpass_filter VSS VC1 VC2
XMR1 n1 VC1 VC1 VC1 sg13_lv_pmos w={mr1_w} l={mr1_l} ng={mr1_ng}
XMR2 n2 n1 n1 VC1 sg13_lv_pmos w={mr2_w} l={mr2_l} ng={mr2_ng}
XMR3 n3 n2 n2 VC1 sg13_lv_pmos w={mr3_w} l={mr3_l} ng={mr3_ng}
XMR4 n4 n3 n3 VC1 sg13_lv_pmos w={mr4_w} l={mr4_l} ng={mr4_ng}
XMR5 VC2 n4 n4 VC1 sg13_lv_pmos w={mr5_w} l={mr5_l} ng={mr5_ng}
XMC VC2 VSS cap_cmim w={mc_w} l={mc_l}
.ends

.subckt psr_filter_startup VDD VSS VBN VC1 VC2 PULSE
XC2 VDD vc3 cap_cmim w={c2_w} l={c2_l}
XM22 vc3 VBN VSS VSS sg13_lv_nmos w={m22_w} l={m22_l} ng={m22_ng}
XM23 a vc3 VDD VDD sg13_lv_pmos w={m23_w} l={m23_l} ng={m23_ng}
XM24 a vc3 VSS VSS sg13_lv_nmos w={m24_w} l={m24_l} ng={m24_ng}
XM25 PULSE a VDD VDD sg13_lv_pmos w={m25_w} l={m25_l} ng={m25_ng}
XM26 PULSE a VSS VSS sg13_lv_nmos w={m26_w} l={m26_l} ng={m26_ng}
XM27 pulse_n PULSE VDD VDD sg13_lv_pmos w={m27_w} l={m27_l} ng={m27_ng}
XM28 pulse_n PULSE VSS VSS sg13_lv_nmos w={m28_w} l={m28_l} ng={m28_ng}
XM29 VC2 PULSE VC1 VSS sg13_hv_nmos w={m29_w} l={m29_l} ng={m29_ng}
XM30 VC2 pulse_n VC1 VC1 sg13_hv_pmos w={m30_w} l={m30_l} ng={m30_ng}
.ends

.subckt psr_compensation VSS VOUT D7 R11
XRM D7 rm VSS rppd w={rm_w} l={rm_l}
XCM rm VOUT cap_cmim w={cm_w} l={cm_l}
XCC VOUT R11 cap_cmim w={cc_w} l={cc_l}
.ends

.subckt psr_bleeder VSS VOUT VBN
XMB2 VOUT VBN rb VSS sg13_lv_nmos w={mb2_w} l={mb2_l} ng={mb2_ng}
XMB1 rb VBN VSS VSS sg13_lv_nmos w={mb1_w} l={mb1_l} ng={mb1_ng}
.ends

.subckt psr_step_detector VSS VOUT VC2 GX DX GH PULSE
XMD1 GX VC2 VOUT VOUT sg13_hv_pmos w={md1_w} l={md1_l} ng={md1_ng}
XMD2 GX GH VSS VSS sg13_hv_nmos w={md2_w} l={md2_l} ng={md2_ng}
XMD4 DX DX GX GX sg13_lv_pmos w={md4_w} l={md4_l} ng={md4_ng}
XMD3 DX DX VSS VSS sg13_hv_nmos w={md3_w} l={md3_l} ng={md3_ng}
XMD5 GH DX DX DX sg13_lv_pmos w={md5_w} l={md5_l} ng={md5_ng}
XMD6 GH PULSE DX VSS sg13_hv_nmos w={md6_w} l={md6_l} ng={md6_ng}
XCH GH VSS cap_cmim w={ch_w} l={ch_l}
.ends

.subckt psr_step_pulldown VDD VSS GX VBN D7
XMF1 inv GX VDD VDD sg13_hv_pmos w={mf1_w} l={mf1_l} ng={mf1_ng}
XMF2 inv VBN VSS VSS sg13_lv_nmos w={mf2_w} l={mf2_l} ng={mf2_ng}
XMF3 inv inv VSS VSS sg13_lv_nmos w={mf3_w} l={mf3_l} ng={mf3_ng}
XMF4 D7 inv ck VSS sg13_lv_nmos w={mf4_w} l={mf4_l} ng={mf4_ng}
XMF5 inv ck VSS VSS sg13_lv_nmos w={mf5_w} l={mf5_l} ng={mf5_ng}
XMF6 ck VBN VSS VSS sg13_lv_nmos w={mf6_w} l={mf6_l} ng={mf6_ng}
XMF7 ck inv VSS VSS sg13_lv_nmos w={mf7_w} l={mf7_l} ng={mf7_ng}
XCK ck VSS cap_cmim w={ck_w} l={ck_l}
.ends

.subckt psr_enhancer VDD VOUT VSS
xbias VDD VSS G VBN psr_ctat_bias
xstart VDD VSS G VBN psr_bias_startup
xclamp VDD VC1 VC2 VOUT D7 psr_output_clamp
xshift VDD VSS VC1 D7 G8 psr_level_shifter
xsinks VSS VBN VC1 D7 R11 psr_current_sinks
xpass VDD VOUT G8 psr_pass_device
xfilter VSS VC1 VC2 psr_lowpass_filter
xfstart VDD VSS VBN VC1 VC2 PULSE psr_filter_startup
xcomp VSS VOUT D7 R11 psr_compensation
xbleed VSS VOUT VBN psr_bleeder
xdetect VSS VOUT VC2 GX DX GH PULSE psr_step_detector
xpull VDD VSS GX VBN D7 psr_step_pulldown
.ends
