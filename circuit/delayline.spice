* Delay line top level

.subckt delayline VDD VSS INP INN OUTP OUTN CLKP CLKN RSTN IREF
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 TRIM0_5 TRIM0_6 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5 TRIM1_6 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM2_5 TRIM2_6 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 TRIM3_5 TRIM3_6
+ TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3 TRIM4_4 TRIM4_5 TRIM4_6 TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3 TRIM5_4 TRIM5_5 TRIM5_6 TRIM6_0 TRIM6_1 TRIM6_2 TRIM6_3 TRIM6_4 TRIM6_5 TRIM6_6 TRIM7_0 TRIM7_1 TRIM7_2 TRIM7_3 TRIM7_4 TRIM7_5 TRIM7_6
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROW16 ROW17 ROW18 ROW19 ROW20 ROW21 ROW22 ROW23 ROW24 ROW25 ROW26 ROW27 ROW28 ROW29 ROW30 ROW31
+ CKL

* bias and front end
xbias VDD VSS IREF VG NBF VGO NBT VCAS bias
xin INP INN FP FN VG NBF RSTN VDD VSS input_buffer

* phases, stage-3 windows, enables and row clocks
xclk CLKP CLKN RSTN
+ P0 P1 P2 P3 P4 P5 P6 P7 P0B P1B P2B P3B P4B P5B P6B P7B
+ T0 T1 T2 T3 T4 T5 T6 T7 T0B T1B T2B T3B T4B T5B T6B T7B
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN0B EN1B EN2B EN3B EN4B EN5B EN6B EN7B
+ CKA CKAB CKB CKBB CKL VDD VSS clock_gen

* stage 1
* supplies come first in long port lists, because ngspice substitutes the vdd parameter
* for a node of that name placed after the 99th node of a line
xsb VDD VSS FP FN
+ P0 P1 P2 P3 P4 P5 P6 P7 P0B P1B P2B P3B P4B P5B P6B P7B
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN0B EN1B EN2B EN3B EN4B EN5B EN6B EN7B
+ CKA CKAB CKB CKBB
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 TRIM0_5 TRIM0_6
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5 TRIM1_6
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM2_5 TRIM2_6
+ TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 TRIM3_5 TRIM3_6
+ TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3 TRIM4_4 TRIM4_5 TRIM4_6
+ TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3 TRIM5_4 TRIM5_5 TRIM5_6
+ TRIM6_0 TRIM6_1 TRIM6_2 TRIM6_3 TRIM6_4 TRIM6_5 TRIM6_6
+ TRIM7_0 TRIM7_1 TRIM7_2 TRIM7_3 TRIM7_4 TRIM7_5 TRIM7_6
+ NBT VCAS WP0 WP1 WP2 WP3 WP4 WP5 WP6 WP7 WN0 WN1 WN2 WN3 WN4 WN5 WN6 WN7 sampler_bank

* sampler bank wire estimates, kept here because the bank's own netlist is the LVS reference
* one input run per side across the eight paths, and the code latch clocks of 28 latches a group
cwfp FP VSS 100f
cwfn FN VSS 100f
cwcka CKA VSS 40f
cwckab CKAB VSS 40f
cwckb CKB VSS 40f
cwckbb CKBB VSS 40f

* read bus loads, placed right after the bank so that block decks share their mismatch draw
xrl VDD VSS RDP0 RDP1 RDP2 RDP3 RDP4 RDP5 RDP6 RDP7 RDN0 RDN1 RDN2 RDN3 RDN4 RDN5 RDN6 RDN7 read_load

* stage 2, row latches of group A (paths 0 to 3) and group B (paths 4 to 7)
xrowa VDD VSS CKA CKAB
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROW16 ROW17 ROW18 ROW19 ROW20 ROW21 ROW22 ROW23 ROW24 ROW25 ROW26 ROW27 ROW28 ROW29 ROW30 ROW31
+ AW0 AW1 AW2 AW3 AW4 AW5 AW6 AW7 AW8 AW9 AW10 AW11 AW12 AW13 AW14 AW15
+ AWB0 AWB1 AWB2 AWB3 AWB4 AWB5 AWB6 AWB7 AWB8 AWB9 AWB10 AWB11 AWB12 AWB13 AWB14 AWB15
+ AR0 AR1 AR2 AR3 AR4 AR5 AR6 AR7 AR8 AR9 AR10 AR11 AR12 AR13 AR14 AR15
+ ARB0 ARB1 ARB2 ARB3 ARB4 ARB5 ARB6 ARB7 ARB8 ARB9 ARB10 ARB11 ARB12 ARB13 ARB14 ARB15
+ row_driver
xrowb VDD VSS CKB CKBB
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROW16 ROW17 ROW18 ROW19 ROW20 ROW21 ROW22 ROW23 ROW24 ROW25 ROW26 ROW27 ROW28 ROW29 ROW30 ROW31
+ BW0 BW1 BW2 BW3 BW4 BW5 BW6 BW7 BW8 BW9 BW10 BW11 BW12 BW13 BW14 BW15
+ BWB0 BWB1 BWB2 BWB3 BWB4 BWB5 BWB6 BWB7 BWB8 BWB9 BWB10 BWB11 BWB12 BWB13 BWB14 BWB15
+ BR0 BR1 BR2 BR3 BR4 BR5 BR6 BR7 BR8 BR9 BR10 BR11 BR12 BR13 BR14 BR15
+ BRB0 BRB1 BRB2 BRB3 BRB4 BRB5 BRB6 BRB7 BRB8 BRB9 BRB10 BRB11 BRB12 BRB13 BRB14 BRB15
+ row_driver

* stage 2, one array of 16 cells for each path
xarr0 WP0 WN0 RDP0 RDN0
+ AW0 AW1 AW2 AW3 AW4 AW5 AW6 AW7 AW8 AW9 AW10 AW11 AW12 AW13 AW14 AW15
+ AWB0 AWB1 AWB2 AWB3 AWB4 AWB5 AWB6 AWB7 AWB8 AWB9 AWB10 AWB11 AWB12 AWB13 AWB14 AWB15
+ AR0 AR1 AR2 AR3 AR4 AR5 AR6 AR7 AR8 AR9 AR10 AR11 AR12 AR13 AR14 AR15
+ ARB0 ARB1 ARB2 ARB3 ARB4 ARB5 ARB6 ARB7 ARB8 ARB9 ARB10 ARB11 ARB12 ARB13 ARB14 ARB15
+ VDD VSS storage_array
xarr1 WP1 WN1 RDP1 RDN1
+ AW0 AW1 AW2 AW3 AW4 AW5 AW6 AW7 AW8 AW9 AW10 AW11 AW12 AW13 AW14 AW15
+ AWB0 AWB1 AWB2 AWB3 AWB4 AWB5 AWB6 AWB7 AWB8 AWB9 AWB10 AWB11 AWB12 AWB13 AWB14 AWB15
+ AR0 AR1 AR2 AR3 AR4 AR5 AR6 AR7 AR8 AR9 AR10 AR11 AR12 AR13 AR14 AR15
+ ARB0 ARB1 ARB2 ARB3 ARB4 ARB5 ARB6 ARB7 ARB8 ARB9 ARB10 ARB11 ARB12 ARB13 ARB14 ARB15
+ VDD VSS storage_array
xarr2 WP2 WN2 RDP2 RDN2
+ AW0 AW1 AW2 AW3 AW4 AW5 AW6 AW7 AW8 AW9 AW10 AW11 AW12 AW13 AW14 AW15
+ AWB0 AWB1 AWB2 AWB3 AWB4 AWB5 AWB6 AWB7 AWB8 AWB9 AWB10 AWB11 AWB12 AWB13 AWB14 AWB15
+ AR0 AR1 AR2 AR3 AR4 AR5 AR6 AR7 AR8 AR9 AR10 AR11 AR12 AR13 AR14 AR15
+ ARB0 ARB1 ARB2 ARB3 ARB4 ARB5 ARB6 ARB7 ARB8 ARB9 ARB10 ARB11 ARB12 ARB13 ARB14 ARB15
+ VDD VSS storage_array
xarr3 WP3 WN3 RDP3 RDN3
+ AW0 AW1 AW2 AW3 AW4 AW5 AW6 AW7 AW8 AW9 AW10 AW11 AW12 AW13 AW14 AW15
+ AWB0 AWB1 AWB2 AWB3 AWB4 AWB5 AWB6 AWB7 AWB8 AWB9 AWB10 AWB11 AWB12 AWB13 AWB14 AWB15
+ AR0 AR1 AR2 AR3 AR4 AR5 AR6 AR7 AR8 AR9 AR10 AR11 AR12 AR13 AR14 AR15
+ ARB0 ARB1 ARB2 ARB3 ARB4 ARB5 ARB6 ARB7 ARB8 ARB9 ARB10 ARB11 ARB12 ARB13 ARB14 ARB15
+ VDD VSS storage_array
xarr4 WP4 WN4 RDP4 RDN4
+ BW0 BW1 BW2 BW3 BW4 BW5 BW6 BW7 BW8 BW9 BW10 BW11 BW12 BW13 BW14 BW15
+ BWB0 BWB1 BWB2 BWB3 BWB4 BWB5 BWB6 BWB7 BWB8 BWB9 BWB10 BWB11 BWB12 BWB13 BWB14 BWB15
+ BR0 BR1 BR2 BR3 BR4 BR5 BR6 BR7 BR8 BR9 BR10 BR11 BR12 BR13 BR14 BR15
+ BRB0 BRB1 BRB2 BRB3 BRB4 BRB5 BRB6 BRB7 BRB8 BRB9 BRB10 BRB11 BRB12 BRB13 BRB14 BRB15
+ VDD VSS storage_array
xarr5 WP5 WN5 RDP5 RDN5
+ BW0 BW1 BW2 BW3 BW4 BW5 BW6 BW7 BW8 BW9 BW10 BW11 BW12 BW13 BW14 BW15
+ BWB0 BWB1 BWB2 BWB3 BWB4 BWB5 BWB6 BWB7 BWB8 BWB9 BWB10 BWB11 BWB12 BWB13 BWB14 BWB15
+ BR0 BR1 BR2 BR3 BR4 BR5 BR6 BR7 BR8 BR9 BR10 BR11 BR12 BR13 BR14 BR15
+ BRB0 BRB1 BRB2 BRB3 BRB4 BRB5 BRB6 BRB7 BRB8 BRB9 BRB10 BRB11 BRB12 BRB13 BRB14 BRB15
+ VDD VSS storage_array
xarr6 WP6 WN6 RDP6 RDN6
+ BW0 BW1 BW2 BW3 BW4 BW5 BW6 BW7 BW8 BW9 BW10 BW11 BW12 BW13 BW14 BW15
+ BWB0 BWB1 BWB2 BWB3 BWB4 BWB5 BWB6 BWB7 BWB8 BWB9 BWB10 BWB11 BWB12 BWB13 BWB14 BWB15
+ BR0 BR1 BR2 BR3 BR4 BR5 BR6 BR7 BR8 BR9 BR10 BR11 BR12 BR13 BR14 BR15
+ BRB0 BRB1 BRB2 BRB3 BRB4 BRB5 BRB6 BRB7 BRB8 BRB9 BRB10 BRB11 BRB12 BRB13 BRB14 BRB15
+ VDD VSS storage_array
xarr7 WP7 WN7 RDP7 RDN7
+ BW0 BW1 BW2 BW3 BW4 BW5 BW6 BW7 BW8 BW9 BW10 BW11 BW12 BW13 BW14 BW15
+ BWB0 BWB1 BWB2 BWB3 BWB4 BWB5 BWB6 BWB7 BWB8 BWB9 BWB10 BWB11 BWB12 BWB13 BWB14 BWB15
+ BR0 BR1 BR2 BR3 BR4 BR5 BR6 BR7 BR8 BR9 BR10 BR11 BR12 BR13 BR14 BR15
+ BRB0 BRB1 BRB2 BRB3 BRB4 BRB5 BRB6 BRB7 BRB8 BRB9 BRB10 BRB11 BRB12 BRB13 BRB14 BRB15
+ VDD VSS storage_array

* stage 3
xrec RDP0 RDP1 RDP2 RDP3 RDP4 RDP5 RDP6 RDP7 RDN0 RDN1 RDN2 RDN3 RDN4 RDN5 RDN6 RDN7
+ T0 T1 T2 T3 T4 T5 T6 T7 T0B T1B T2B T3B T4B T5B T6B T7B SUMP SUMN VDD VSS recombiner

* output amplifier, sides crossed because the chain to here inverts
xout SUMN SUMP OUTP OUTN VGO RSTN VDD VSS output_amp

.ends delayline
