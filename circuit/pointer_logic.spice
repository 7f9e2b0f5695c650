* Pointer logic in d_cosim

* Icarus model of delay_control, built by scripts/logic_bench.sh. signoff replaces $ROOT in decks and
* their includes. ngspice lowercases this path, so the project must sit in a lowercase folder.
.model pointer_logic_cosim d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/delay_control.vvp"]

.subckt pointer_logic CKL RSTN D0 D1 D2 D3
+ W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15
+ R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15
+ VALID VDD VSS

* Sample the inputs
* Thresholds are equal, because an unknown state between them would be a second rising edge
* in the RTL. The 1 ns delay stands for the clock tree and clock-to-output of the placed logic.
ainputs [D3 D2 D1 D0 RSTN CKL] [d3_d d2_d d1_d d0_d rstn_d ckl_d] pointer_logic_in
.model pointer_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* Run the RTL
alogic [d3_d d2_d d1_d d0_d rstn_d ckl_d]
+ [r15_d r14_d r13_d r12_d r11_d r10_d r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d
+ w15_d w14_d w13_d w12_d w11_d w10_d w9_d w8_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d
+ valid_d] null pointer_logic_cosim

* Drive the row latches
* The outputs swing to the vdd parameter, not to the VDD port, and are unknown at half of it.
aoutputs [r15_d r14_d r13_d r12_d r11_d r10_d r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d
+ w15_d w14_d w13_d w12_d w11_d w10_d w9_d w8_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d
+ valid_d]
+ [R15 R14 R13 R12 R11 R10 R9 R8 R7 R6 R5 R4 R3 R2 R1 R0
+ W15 W14 W13 W12 W11 W10 W9 W8 W7 W6 W5 W4 W3 W2 W1 W0
+ VALID] pointer_logic_out
.model pointer_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

.ends pointer_logic
