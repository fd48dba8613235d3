* psr_enhancer device table
* generated file, do not edit: written by python -m andrailkit.sizing
* Command: `python -m andrailkit.sizing --jobs 4` at commit 931000f, 9 corners in 261 s.
* w is the total width (every finger), l the length; a cap_cmim or rppd has w and l only
* a device's model and role stand in the sizing code's table (andrailkit.sizing.design)
.param m1_w=2u m1_l=0.5u m1_ng=1
.param m2_w=40u m2_l=0.5u m2_ng=4
.param m3_w=0.51u m3_l=4u m3_ng=1
.param m4_w=40u m4_l=0.5u m4_ng=4
.param m15_w=4u m15_l=4u m15_ng=1
.param m16_w=16u m16_l=4u m16_ng=2
.param m17_w=4u m17_l=4u m17_ng=1
.param m18_w=16u m18_l=4u m18_ng=2
.param m20_w=0.5u m20_l=1u m20_ng=1
.param m21_w=0.5u m21_l=1u m21_ng=1
.param m5_w=6.5u m5_l=0.5u m5_ng=1
.param m6_w=40u m6_l=0.5u m6_ng=4
.param m7_w=40u m7_l=0.5u m7_ng=4
.param m9_w=20u m9_l=2u m9_ng=2
.param m10_w=12u m10_l=0.5u m10_ng=2
.param m11_w=4u m11_l=4u m11_ng=1
.param m12_w=32u m12_l=4u m12_ng=4
.param m13_w=4u m13_l=4u m13_ng=1
.param m14_w=32u m14_l=4u m14_ng=4
.param m8_w=210u m8_l=0.2u m8_ng=42
.param mr1_w=0.15u mr1_l=4u mr1_ng=1
.param mr2_w=0.15u mr2_l=4u mr2_ng=1
.param mr3_w=0.15u mr3_l=4u mr3_ng=1
.param mr4_w=0.15u mr4_l=4u mr4_ng=1
.param mr5_w=0.15u mr5_l=4u mr5_ng=1
.param mc_w=52u mc_l=52u
.param m22_w=0.15u m22_l=4u m22_ng=1
.param m23_w=1u m23_l=0.13u m23_ng=1
.param m25_w=1u m25_l=0.13u m25_ng=1
.param m27_w=1u m27_l=0.13u m27_ng=1
.param m24_w=0.5u m24_l=0.13u m24_ng=1
.param m26_w=0.5u m26_l=0.13u m26_ng=1
.param m28_w=0.5u m28_l=0.13u m28_ng=1
.param m29_w=1u m29_l=0.45u m29_ng=1
.param m30_w=1u m30_l=0.45u m30_ng=1
.param c2_w=26u c2_l=26u
.param c1_w=8u c1_l=8u
.param rm_w=0.5u rm_l=13.5u
.param cm_w=46u cm_l=46u
.param cc_w=41u cc_l=41u
.param mb1_w=14u mb1_l=4u mb1_ng=2
.param mb2_w=56u mb2_l=4u mb2_ng=7
.param md1_w=40u md1_l=0.5u md1_ng=4
.param md2_w=6u md2_l=4u md2_ng=12
.param md3_w=0.5u md3_l=4u md3_ng=1
.param md4_w=0.3u md4_l=2u md4_ng=1
.param md5_w=0.15u md5_l=10u md5_ng=1
.param ch_w=16u ch_l=16u
.param md6_w=0.45u md6_l=0.45u md6_ng=1
.param mf1_w=2u mf1_l=0.45u mf1_ng=1
.param mf2_w=4u mf2_l=1u mf2_ng=1
.param mf3_w=0.15u mf3_l=1u mf3_ng=1
.param mf4_w=3u mf4_l=0.5u mf4_ng=1
.param mf5_w=2u mf5_l=0.25u mf5_ng=1
.param mf6_w=0.5u mf6_l=4u mf6_ng=1
.param mf7_w=0.5u mf7_l=2u mf7_ng=1
.param ck_w=26u ck_l=26u
* undersized_pass_dropout: M8 with half the least width that carries 500 uA within 150 mV at ss and -20 C, rounded down to whole fingers
.param m8fault_ng=8
