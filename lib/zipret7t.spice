* zipret7t reference schematics: hand-written topology, widths from the recipes
.subckt zipret7t__inv_1 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ends

.subckt zipret7t__inv_2 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.04 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
.ends

.subckt zipret7t__inv_4 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.08 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.16 l=0.15
.ends

.subckt zipret7t__buf_2 A X VGND VNB VPB VPWR
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.04 l=0.15
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
.ends

.subckt zipret7t__buf_4 A X VGND VNB VPB VPWR
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=2.08 l=0.15
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=3.16 l=0.15
.ends

.subckt zipret7t__aobuf_2 A X KAGND VGND VNB VPB VPWR
* pull-downs to the always-on ground KAGND, not to the switched VGND
XMN0 n1 A KAGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN1 X n1 KAGND VNB sky130_fd_pr__nfet_01v8 w=1.04 l=0.15
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
.ends

.subckt zipret7t__tiehi_1 HI VGND VNB VPB VPWR
XMN t t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP HI t VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

.subckt zipret7t__tielo_1 LO VGND VNB VPB VPWR
XMN LO t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP t t VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

.subckt zipret7t__tap_1 KAGND VNB VPB VPWR VGND
* joined in layout: KAGND = VNB
* joined in layout: VPB = VPWR
.ends

.subckt zipret7t__fill_1 VGND VNB VPB VPWR
.ends

.subckt zipret7t__fill_2 VGND VNB VPB VPWR
.ends

.subckt zipret7t__fill_4 VGND VNB VPB VPWR
.ends

.subckt zipret7t__c12gen_1 CLK SE SAVE C1 C1N C2 C2N KAGND VGND VNB VPB VPWR
* 22 transistors
Xise_n NSE SE KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xise_p NSE SE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xick1_n nclk CLK KAGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xick1_p nclk CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xick2_n bclk nclk KAGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xick2_p bclk nclk VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xc1_na C1N SAVE KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1_nb C1N SE KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1_pa c1_m SAVE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xc1_pb C1N SE c1_m VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xc1i_n C1 C1N KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1i_p C1 C1N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xc2_na1 C2N SE c2_ma VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xc2_na2 c2_ma bclk KAGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xc2_nb1 C2N NSE c2_mb VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xc2_nb2 c2_mb SAVE KAGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xc2_pa1 c2_pm SE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xc2_pa2 c2_pm bclk VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xc2_pb1 C2N NSE c2_pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xc2_pb2 C2N SAVE c2_pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xc2i_n C2 C2N KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2i_p C2 C2N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

.subckt zipret7t__bpsdrff_1 CLK D RESTORE SAVE SE SI Q SQ KAGND VGND VNB VPB VPWR
* 66 transistors
* C1/C2 generator, clock and RESTORE buffers (always-on)
Xise_n NSE SE KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xise_p NSE SE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xick1_n nclk CLK KAGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xick1_p nclk CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xick2_n bclk nclk KAGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xick2_p bclk nclk VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
Xc1_na C1N SAVE KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1_nb C1N SE KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1_pa c1_m SAVE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xc1_pb C1N SE c1_m VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xc1i_n C1 C1N KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1i_p C1 C1N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xc2_na1 C2N SE c2_ma VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xc2_na2 c2_ma bclk KAGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xc2_nb1 C2N NSE c2_mb VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xc2_nb2 c2_mb SAVE KAGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xc2_pa1 c2_pm SE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xc2_pa2 c2_pm bclk VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xc2_pb1 C2N NSE c2_pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xc2_pb2 C2N SAVE c2_pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xc2i_n C2 C2N KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2i_p C2 C2N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xirs_n RN RESTORE KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xirs_p RN RESTORE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* main latch: scan mux, T1 in, Tfb (clock) and T4 (RESTORE) in the feedback, T5 restore
Xmxd_n D NSE mi VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmxd_p D SE mi VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xmxs_n SI SE mi VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmxs_p SI NSE mi VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xiin_n dib mi VGND VNB sky130_fd_pr__nfet_01v8 w=1.04 l=0.15
Xiin_p dib mi VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XT1_n dib nclk m VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XT1_p dib bclk m VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xim_n mo m VGND VNB sky130_fd_pr__nfet_01v8 w=1.04 l=0.15
Xim_p mo m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
Xifb_n fbk mo VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xifb_p fbk mo VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XTfb_n fbk bclk fb2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTfb_p fbk nclk fb2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT4_n fb2 RN m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT4_p fb2 RESTORE m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT5_n sb RESTORE m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT5_p sb RN m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* secondary side: T2 (clock) feeds node t; T3 (C1 = 0) selects the function latch,
* T6 (C2 = 1) the shadow latch: both close behind T2, so neither races the main latch
XT2_n mo bclk t VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XT2_p mo nclk t VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XT3_n t C1N f VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XT3_p t C1 f VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xif_n fb f VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xif_p fb f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xkf_pa kf_pm fb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkf_pe1 f bclk kf_pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkf_pe2 f C1N kf_pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkf_ne1 f nclk kf_nm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xkf_ne2 f C1 kf_nm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xkf_na kf_nm fb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xiq_n Q fb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xiq_p Q fb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* shadow secondary latch (always-on, HVT pull-ups), keeper off while C2 = 1
XT6_n t C2 s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT6_p t C2N s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xis_n sb s KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xis_p sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xks_pa ks_pm sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xks_pe s C2 ks_pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xks_ne s C2N ks_nm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xks_na ks_nm sb KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xisq_n SQ sb KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xisq_p SQ sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

.subckt zipret7t__sdrff_1 CLK D RESTORE SAVE SE SI Q KAGND VGND VNB VPB VPWR
* 46 transistors
Xise_n NSE SE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xise_p NSE SE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xick1_n nclk CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xick1_p nclk CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xick2_n bclk nclk VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xick2_p bclk nclk VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xisv_n SN SAVE KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xisv_p SN SAVE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xirs_n RN RESTORE KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xirs_p RN RESTORE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* scan mux and master: transparent while CLK = 0
Xmxd_n D NSE mi VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmxd_p D SE mi VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xmxs_n SI SE mi VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmxs_p SI NSE mi VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xiin_n dib mi VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xiin_p dib mi VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XT1_n dib nclk m VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XT1_p dib bclk m VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
Xim_n mo m VGND VNB sky130_fd_pr__nfet_01v8 w=1.04 l=0.15
Xim_p mo m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
Xifb_n fbk mo VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xifb_p fbk mo VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT2_n fbk bclk fb2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2_p fbk nclk fb2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT4_n fb2 RN m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT4_p fb2 RESTORE m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT5_n bb RESTORE m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT5_p bb RN m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave: transparent while CLK = 1
XTs_n mo bclk f VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XTs_p mo nclk f VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
Xif_n fb f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xif_p fb f VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkf_pa kf_pm fb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkf_pe f bclk kf_pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkf_ne f nclk kf_nm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xkf_na kf_nm fb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xiq_n Q fb VGND VNB sky130_fd_pr__nfet_01v8 w=1.04 l=0.15
Xiq_p Q fb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
* balloon latch (always-on, HVT pull-ups): takes f (= state) while SAVE = 1
XTb_n f SAVE b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTb_p f SN b VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xib_n bb b KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xib_p bb b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkb_pa kb_pm bb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkb_pe b SAVE kb_pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkb_ne b SN kb_nm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xkb_na kb_nm bb KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
