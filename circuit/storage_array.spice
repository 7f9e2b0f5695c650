* Storage array

* Sixteen cells of one path on shared write and read buses
.subckt storage_array WP WN RDP RDN
+ W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15
+ WB0 WB1 WB2 WB3 WB4 WB5 WB6 WB7 WB8 WB9 WB10 WB11 WB12 WB13 WB14 WB15
+ R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15
+ RB0 RB1 RB2 RB3 RB4 RB5 RB6 RB7 RB8 RB9 RB10 RB11 RB12 RB13 RB14 RB15
+ VDD VSS

xcell0 WP WN RDP RDN W0 WB0 R0 RB0 VDD VSS storage_cell
xcell1 WP WN RDP RDN W1 WB1 R1 RB1 VDD VSS storage_cell
xcell2 WP WN RDP RDN W2 WB2 R2 RB2 VDD VSS storage_cell
xcell3 WP WN RDP RDN W3 WB3 R3 RB3 VDD VSS storage_cell
xcell4 WP WN RDP RDN W4 WB4 R4 RB4 VDD VSS storage_cell
xcell5 WP WN RDP RDN W5 WB5 R5 RB5 VDD VSS storage_cell
xcell6 WP WN RDP RDN W6 WB6 R6 RB6 VDD VSS storage_cell
xcell7 WP WN RDP RDN W7 WB7 R7 RB7 VDD VSS storage_cell
xcell8 WP WN RDP RDN W8 WB8 R8 RB8 VDD VSS storage_cell
xcell9 WP WN RDP RDN W9 WB9 R9 RB9 VDD VSS storage_cell
xcell10 WP WN RDP RDN W10 WB10 R10 RB10 VDD VSS storage_cell
xcell11 WP WN RDP RDN W11 WB11 R11 RB11 VDD VSS storage_cell
xcell12 WP WN RDP RDN W12 WB12 R12 RB12 VDD VSS storage_cell
xcell13 WP WN RDP RDN W13 WB13 R13 RB13 VDD VSS storage_cell
xcell14 WP WN RDP RDN W14 WB14 R14 RB14 VDD VSS storage_cell
xcell15 WP WN RDP RDN W15 WB15 R15 RB15 VDD VSS storage_cell

* bus wire estimates, 16 cells at 16 um pitch
cwwp WP VSS 40f
cwwn WN VSS 40f
cwrp RDP VSS 40f
cwrn RDN VSS 40f

.ends storage_array
