* seq_dff -- hand-written schematic of a static positive-edge D flip-flop with
* an active-low clear RN, a TEST INPUT of char/seq.tcl (not a library cell).
* Master (transparent while CK is low): TG1 passes D to mA; mB = NAND(mA, RN);
* mC = !mB fed back through TG2 while CK is high.  Slave (transparent while CK
* is high): TG3 passes mB to sA; Q = sB = !sA; sC = NAND(sB, RN) fed back
* through TG4 while CK is low.  RN low forces mB = sC = 1, so sA = 1, Q = 0.
.SUBCKT seq_dff CK D RN Q VGND VNB VPB VPWR
* clock phases CKN = !CK, CKP = !CKN
XC1N CKN CK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XC1P CKN CK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XC2N CKP CKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XC2P CKP CKN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
* TG1: D -> mA while CK low
XT1N D CKN mA VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XT1P D CKP mA VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
* mB = NAND(mA, RN)
XM1N mB mA m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM2N m1 RN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM1P mB mA VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XM2P mB RN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* mC = !mB, TG2: mC -> mA while CK high
XM3N mC mB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM3P mC mB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XT2N mC CKP mA VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XT2P mC CKN mA VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* TG3: mB -> sA while CK high
XT3N mB CKP sA VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XT3P mB CKN sA VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
* Q = sB = !sA
XS1N Q sA VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XS1P Q sA VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
* sC = NAND(Q, RN), TG4: sC -> sA while CK low
XS2N sC Q s1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XS3N s1 RN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XS2P sC Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XS3P sC RN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XT4N sC CKN sA VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XT4P sC CKP sA VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ENDS
