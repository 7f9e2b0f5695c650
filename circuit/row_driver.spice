* Row driver

* Dynamic row latch: holds ROW on the inverter gate for one frame
.subckt row_latch D CK CKB Q QB VDD VSS
xtn D CK x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp D CKB x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* line drivers, 8 switch gates and 60 fF of wire each
xn1 QB x VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 QB x VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* line wire estimates across four paths
cwq Q VSS 60f
cwqb QB VSS 60f
.ends row_latch

.subckt row_driver VDD VSS CK CKB
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROW16 ROW17 ROW18 ROW19 ROW20 ROW21 ROW22 ROW23 ROW24 ROW25 ROW26 ROW27 ROW28 ROW29 ROW30 ROW31
+ W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15
+ WB0 WB1 WB2 WB3 WB4 WB5 WB6 WB7 WB8 WB9 WB10 WB11 WB12 WB13 WB14 WB15
+ R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15
+ RB0 RB1 RB2 RB3 RB4 RB5 RB6 RB7 RB8 RB9 RB10 RB11 RB12 RB13 RB14 RB15

* one group of row lines, transparent while CK is high
xw0 ROW0 CK CKB W0 WB0 VDD VSS row_latch
xw1 ROW1 CK CKB W1 WB1 VDD VSS row_latch
xw2 ROW2 CK CKB W2 WB2 VDD VSS row_latch
xw3 ROW3 CK CKB W3 WB3 VDD VSS row_latch
xw4 ROW4 CK CKB W4 WB4 VDD VSS row_latch
xw5 ROW5 CK CKB W5 WB5 VDD VSS row_latch
xw6 ROW6 CK CKB W6 WB6 VDD VSS row_latch
xw7 ROW7 CK CKB W7 WB7 VDD VSS row_latch
xw8 ROW8 CK CKB W8 WB8 VDD VSS row_latch
xw9 ROW9 CK CKB W9 WB9 VDD VSS row_latch
xw10 ROW10 CK CKB W10 WB10 VDD VSS row_latch
xw11 ROW11 CK CKB W11 WB11 VDD VSS row_latch
xw12 ROW12 CK CKB W12 WB12 VDD VSS row_latch
xw13 ROW13 CK CKB W13 WB13 VDD VSS row_latch
xw14 ROW14 CK CKB W14 WB14 VDD VSS row_latch
xw15 ROW15 CK CKB W15 WB15 VDD VSS row_latch
xr0 ROW16 CK CKB R0 RB0 VDD VSS row_latch
xr1 ROW17 CK CKB R1 RB1 VDD VSS row_latch
xr2 ROW18 CK CKB R2 RB2 VDD VSS row_latch
xr3 ROW19 CK CKB R3 RB3 VDD VSS row_latch
xr4 ROW20 CK CKB R4 RB4 VDD VSS row_latch
xr5 ROW21 CK CKB R5 RB5 VDD VSS row_latch
xr6 ROW22 CK CKB R6 RB6 VDD VSS row_latch
xr7 ROW23 CK CKB R7 RB7 VDD VSS row_latch
xr8 ROW24 CK CKB R8 RB8 VDD VSS row_latch
xr9 ROW25 CK CKB R9 RB9 VDD VSS row_latch
xr10 ROW26 CK CKB R10 RB10 VDD VSS row_latch
xr11 ROW27 CK CKB R11 RB11 VDD VSS row_latch
xr12 ROW28 CK CKB R12 RB12 VDD VSS row_latch
xr13 ROW29 CK CKB R13 RB13 VDD VSS row_latch
xr14 ROW30 CK CKB R14 RB14 VDD VSS row_latch
xr15 ROW31 CK CKB R15 RB15 VDD VSS row_latch

* clock wire estimates, 32 latches
cwck CK VSS 80f
cwckb CKB VSS 80f

.ends row_driver
