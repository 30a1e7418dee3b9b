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
Xick1_p nclk CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
Xick2_n bclk nclk KAGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xick2_p bclk nclk VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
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
Xmxd_p D SE mi VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xmxs_n SI SE mi VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmxs_p SI NSE mi VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xiin_n dib mi VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xiin_p dib mi VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XT1_n dib nclk m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1_p dib bclk m VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xim_n mo m VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xim_p mo m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
Xifb_n fbk mo VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xifb_p fbk mo VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTfb_n fbk bclk fb2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTfb_p fbk nclk fb2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XT4_n fb2 RN m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT4_p fb2 RESTORE m VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XT5_n sb RESTORE m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT5_p sb RN m VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* secondary side: T2 (clock) feeds node t; T3 (C1 = 0) selects the function latch,
* T6 (C2 = 1) the shadow latch: both close behind T2, so neither races the main latch
XT2_n mo bclk t VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XT2_p mo nclk t VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XT3_n t C1N f VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XT3_p t C1 f VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
Xif_n fb f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xif_p fb f VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xkf_pa kf_pm fb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xkf_pe1 f bclk kf_pm VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xkf_pe2 f C1N kf_pm VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xkf_ne1 f nclk kf_nm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xkf_ne2 f C1 kf_nm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xkf_na kf_nm fb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xiq_n Q fb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xiq_p Q fb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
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
* 58 transistors
Xise_n NSE SE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xise_p NSE SE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xick1_n nclk CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xick1_p nclk CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
Xick2_n bclk nclk VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xick2_p bclk nclk VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
Xisv_n SN SAVE KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xisv_p SN SAVE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xirs_n RN RESTORE KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xirs_p RN RESTORE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* scan mux: dn = !(D NSE + SI SE)
Xmx_n00 dn D mx_n01 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmx_n01 mx_n01 NSE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmx_n10 dn SI mx_n11 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmx_n11 mx_n11 SE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmx_p00 mx_p1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xmx_p01 mx_p1 NSE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xmx_p10 dn SI mx_p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xmx_p11 dn SE mx_p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master: m = !(nclk RN dn + CLK RN mb + RESTORE bp); transparent while CLK = 0, its hold
* term on the raw CLK overlaps nclk at the latching edge; RESTORE overrides both
Xml_n00 m nclk ml_n01 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xml_n01 ml_n01 RN ml_n02 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xml_n02 ml_n02 dn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xml_n10 m CLK ml_n11 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xml_n11 ml_n11 RN ml_n12 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xml_n12 ml_n12 mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xml_n20 m RESTORE ml_n21 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xml_n21 ml_n21 bp VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xml_p00 ml_p1 nclk VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xml_p01 ml_p1 RN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xml_p02 ml_p1 dn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xml_p10 ml_p2 CLK ml_p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xml_p11 ml_p2 RN ml_p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xml_p12 ml_p2 mb ml_p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xml_p20 m RESTORE ml_p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xml_p21 m bp ml_p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xmi_n mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmi_p mb m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave (node names differ from SN in more than case: SPICE folds case)
* slave: ss = !(bclk m + nclk ssb); transparent while CLK = 1 (bclk falls after nclk rises)
Xsl_n00 ss bclk sl_n01 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsl_n01 sl_n01 m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsl_n10 ss nclk sl_n11 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsl_n11 sl_n11 ssb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsl_p00 sl_p1 bclk VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xsl_p01 sl_p1 m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xsl_p10 ss nclk sl_p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xsl_p11 ss ssb sl_p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xsi_n ssb ss VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsi_p ssb ss VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xiq_n Q ss VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
Xiq_p Q ss VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
* balloon latch (always-on, HVT pull-ups): b = !(SAVE ss + SN bp) holds the state; bp = !b
Xbl_n00 b SAVE bl_n01 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbl_n01 bl_n01 ss KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbl_n10 b SN bl_n11 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbl_n11 bl_n11 bp KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbl_p00 bl_p1 SAVE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xbl_p01 bl_p1 ss VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xbl_p10 b SN bl_p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xbl_p11 b bp bl_p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xbi_n bp b KAGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbi_p bp b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
