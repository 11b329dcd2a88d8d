* dfrtp_1 -- hand-written schematic (not extracted).  Positive-edge D
* flip-flop, asynchronous active-low reset RESET_B (Q = 0 while low).
* CKN = !CK, CKB = !CKN; DN = !D.  Master C0 (DN -> M, on while CK is low),
* C1 (MN -> M, on while CK is high), MN = !(M & RESET_B).  Slave C3 (MN -> S,
* on while CK is high), C2 (SN -> S, on while CK is low), SN = !(S & RESET_B).
* Q = !SN.  a*, b*, x, y: series nodes.
.SUBCKT dfrtp_1 CK D RESET_B Q VGND VNB VPB VPWR
* clock pair
XK0N CKN CK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XK0P CKN CK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XK1N CKB CKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XK1P CKB CKN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
* input inverter
XIDN DN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XIDP DN D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
* master C0: VPWR - CKB - a0 - DN - M;  M - CKN - b0 - DN - VGND
XC0P1 a0 CKB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XC0P2 M DN a0 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XC0N1 b0 DN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XC0N2 M CKN b0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* master C1: M - CKN - a1 - MN - VPWR;  M - MN - b1 - CKB - VGND
XC1P1 a1 CKN M VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XC1P2 VPWR MN a1 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XC1N1 b1 MN M VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XC1N2 VGND CKB b1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* NAND_m: MN = !(M & RESET_B)
XNMN1 MN M x VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNMN2 x RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNMP1 MN M VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XNMP2 MN RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
* slave C3: VPWR - CKN - a2 - MN - S;  VGND - MN - b2 - CKB - S
XC3P1 a2 CKN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XC3P2 S MN a2 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XC3N1 b2 MN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XC3N2 S CKB b2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* slave C2: S - CKB - a3 - SN - VPWR;  S - SN - b3 - CKN - VGND
XC2P1 a3 CKB S VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XC2P2 VPWR SN a3 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XC2N1 b3 SN S VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XC2N2 VGND CKN b3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* NAND_s: SN = !(S & RESET_B)
XNSN1 SN S y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNSN2 y RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNSP1 SN S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XNSP2 SN RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
* output
XIQN Q SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XIQP Q SN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ENDS
