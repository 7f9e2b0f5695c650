* Whole-circuit harness

* The deck sets the input sources vsp and vsn and the DELAY sources d0 to d3
* before including this file.

* KLU factors the whole circuit about twice as fast as the default solver. It is kept to
* these decks because it gave a false operating point on the bias block alone at ff_hot.
.options klu

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* complementary 400 MHz clock, 50 ps edges through 50 Ohm
vckp ckps 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
vckn ckns 0 pulse({vdd} 0 0.5n 50p 50p 1.2n 2.5n)
rckp ckps clkp 50
rckn ckns clkn 50

* reset released between clock edges
vrst rsts 0 pwl(0 0 8.7n 0 8.8n {vdd})
rrst rsts rstn 1k

* 10 uA reference from the host
iref vddl iref 10u

* differential source, 50 Ohm a side
rsp vsp inp 50
rsn vsn inn 50

* trim pins
.include benches/trim_pins.sp

* pointer logic in Icarus, rows through the transistor row latches
xlogic ckl rstn d0 d1 d2 d3
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ row16 row17 row18 row19 row20 row21 row22 row23 row24 row25 row26 row27 row28 row29 row30 row31
+ valid vddl 0 pointer_logic

xdut vdd 0 inp inn outp outn clkp clkn rstn iref
+ t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t0_6 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6
+ t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t4_6 t5_0 t5_1 t5_2 t5_3 t5_4 t5_5 t5_6
+ t6_0 t6_1 t6_2 t6_3 t6_4 t6_5 t6_6 t7_0 t7_1 t7_2 t7_3 t7_4 t7_5 t7_6
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ row16 row17 row18 row19 row20 row21 row22 row23 row24 row25 row26 row27 row28 row29 row30 row31
+ ckl delayline

* next stage, 1 pF a side
cloadp outp 0 1p
cloadn outn 0 1p
