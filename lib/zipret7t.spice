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

.subckt zipret7t__tap_1 KAGND VNB VPB VPWR VGND* joined in layout: KAGND = VNB
* joined in layout: VPB = VPWR
.ends

.subckt zipret7t__fill_1 VGND VNB VPB VPWR
.ends

.subckt zipret7t__fill_2 VGND VNB VPB VPWR
.ends

.subckt zipret7t__fill_4 VGND VNB VPB VPWR
.ends

.subckt zipret7t__c12gen_1 CLK SAVE SE KAGND VGND VNB VPB VPWR C1 C1N C2 C2N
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
