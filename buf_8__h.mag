magic
tech sky130A
magscale 1 2
timestamp 1797386177
<< checkpaint >>
rect -1260 -1356 1996 2444
<< nwell >>
rect 0 500 736 1126
<< pwell >>
rect 0 0 736 500
<< poly >>
rect 94 543 124 608
rect 300 543 330 608
rect 38 527 124 543
rect 38 425 48 527
rect 82 425 124 527
rect 38 409 124 425
rect 244 527 330 543
rect 244 425 254 527
rect 288 491 330 527
rect 388 491 418 608
rect 476 491 506 608
rect 564 491 594 608
rect 288 461 594 491
rect 288 425 330 461
rect 244 409 330 425
rect 94 340 124 409
rect 300 340 330 409
rect 388 340 418 461
rect 476 340 506 461
rect 564 340 594 461
<< polycont >>
rect 48 425 82 527
rect 254 425 288 527
<< locali >>
rect 0 1105 736 1122
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 736 1105
rect 0 1054 736 1071
rect 48 608 82 1054
rect 48 527 82 543
rect 29 425 48 527
rect 48 409 82 425
rect 136 527 170 1008
rect 254 608 288 1054
rect 254 527 288 543
rect 136 425 254 527
rect 48 34 82 340
rect 136 80 170 425
rect 254 409 288 425
rect 342 527 376 1008
rect 430 608 464 1054
rect 518 527 552 1008
rect 606 608 640 1054
rect 342 425 615 527
rect 254 34 288 340
rect 342 80 376 425
rect 430 34 464 340
rect 518 80 552 425
rect 606 34 640 340
rect 0 17 736 34
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 -34 736 -17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 673 1071 707 1105
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
<< metal1 >>
rect 0 1105 736 1184
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 736 1105
rect 0 992 736 1071
rect 0 17 736 96
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 -96 736 -17
use nl_nfet_01v8_w130_l015  nl_nfet_01v8_w130_l015_0
timestamp 0
transform 1 0 109 0 1 210
box -73 -156 73 156
use nl_nfet_01v8_w130_l015  nl_nfet_01v8_w130_l015_1
timestamp 0
transform 1 0 315 0 1 210
box -73 -156 73 156
use nl_nfet_01v8_w130_l015  nl_nfet_01v8_w130_l015_2
timestamp 0
transform 1 0 403 0 1 210
box -73 -156 73 156
use nl_nfet_01v8_w130_l015  nl_nfet_01v8_w130_l015_3
timestamp 0
transform 1 0 491 0 1 210
box -73 -156 73 156
use nl_nfet_01v8_w130_l015  nl_nfet_01v8_w130_l015_4
timestamp 0
transform 1 0 579 0 1 210
box -73 -156 73 156
use nl_pfet_01v8_w200_l015  nl_pfet_01v8_w200_l015_0
timestamp 0
transform 1 0 109 0 1 808
box -109 -262 109 262
use nl_pfet_01v8_w200_l015  nl_pfet_01v8_w200_l015_1
timestamp 0
transform 1 0 315 0 1 808
box -109 -262 109 262
use nl_pfet_01v8_w200_l015  nl_pfet_01v8_w200_l015_2
timestamp 0
transform 1 0 403 0 1 808
box -109 -262 109 262
use nl_pfet_01v8_w200_l015  nl_pfet_01v8_w200_l015_3
timestamp 0
transform 1 0 491 0 1 808
box -109 -262 109 262
use nl_pfet_01v8_w200_l015  nl_pfet_01v8_w200_l015_4
timestamp 0
transform 1 0 579 0 1 808
box -109 -262 109 262
<< labels >>
rlabel locali 29 425 63 459 0 A
port 1 nsew signal input
rlabel locali 489 425 523 459 0 X
port 2 nsew signal output
rlabel metal1 0 -96 736 96 0 VGND
port 3 nsew ground bidirectional
rlabel metal1 0 992 736 1184 0 VPWR
port 4 nsew power bidirectional
rlabel pwell 0 0 736 500 0 VNB
port 5 nsew ground bidirectional
rlabel nwell 0 500 736 1126 0 VPB
port 6 nsew power bidirectional
<< end >>
