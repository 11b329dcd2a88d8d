* mux2h_1 -- hand-written schematic (not extracted): low-leakage flavour of mux2_1,
* every pfet sky130_fd_pr__pfet_01v8_hvt (XMP0 w=2.10).
* X = S ? A1 : A0
* SN = !S; AOI22 Y = !(A0&SN | A1&S); X = !Y.  a, b, m: series nodes.
.SUBCKT mux2h_1 A0 A1 S X VGND VNB VPB VPWR
* S inverter
XMN0 SN S VGND VNB sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
XMP0 SN S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
* AOI22: Y - A1 - b - S - VGND, Y - A0 - a - SN - VGND;
* VPWR - (A0 | SN) - m - (A1 | S) - Y
XMN1 b S VGND VNB sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
XMN2 Y A1 b VNB sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
XMN3 Y A0 a VNB sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
XMN4 a SN VGND VNB sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
XMP1 m S Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.73 l=0.15
XMP2 Y A1 m VPB sky130_fd_pr__pfet_01v8_hvt w=1.73 l=0.15
XMP3 m A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.73 l=0.15
XMP4 VPWR SN m VPB sky130_fd_pr__pfet_01v8_hvt w=1.73 l=0.15
* output inverter
XMN5 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
XMP5 X Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
.ENDS
