* Clock generator

* Gates
.subckt cg_inv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cg_inv

.subckt cg_drv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends cg_drv

* Line drivers that hold the enables on in reset, each as strong as cg_drv
.subckt cg_nandd A B Y VDD VSS
xn1 Y A m VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 m B VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends cg_nandd

.subckt cg_nord A B Y VDD VSS
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1 m A VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2 Y B m VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends cg_nord

.subckt cg_nand A B Y VDD VSS
xn1 Y A m VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xn2 m B VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cg_nand

* strong NAND, drives the complement phase lines directly
.subckt cg_nandx A B Y VDD VSS
xn1 Y A m VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 m B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends cg_nandx

.subckt cg_nor A B Y VDD VSS
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp1 m A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 Y B m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cg_nor

.subckt cg_tg A Y C CB VDD VSS
xn A C Y VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp A CB Y VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cg_tg

* Master-slave flip-flop, master transparent while CK is high, reset to 0
.subckt cg_ffr D Q M CK CKB RN VDD VSS
xt1 D xm CK CKB VDD VSS cg_tg
xg1 xm RN mb VDD VSS cg_nand
xi1 mb M VDD VSS cg_inv
xt2 M xm CKB CK VDD VSS cg_tg
xt3 M xs CKB CK VDD VSS cg_tg
xg2 xs RN qb VDD VSS cg_nand
xi2 qb Q VDD VSS cg_inv
xt4 Q xs CK CKB VDD VSS cg_tg
.ends cg_ffr

* The same flip-flop, set to 1 while RST is high
.subckt cg_ffs D Q M CK CKB RST VDD VSS
xt1 D xm CK CKB VDD VSS cg_tg
xg1 xm RST mb VDD VSS cg_nor
xi1 mb M VDD VSS cg_inv
xt2 M xm CKB CK VDD VSS cg_tg
xt3 M xs CKB CK VDD VSS cg_tg
xg2 xs RST qb VDD VSS cg_nor
xi2 qb Q VDD VSS cg_inv
xt4 Q xs CK CKB VDD VSS cg_tg
.ends cg_ffs

.subckt clock_gen CLKP CLKN RSTN
+ P0 P1 P2 P3 P4 P5 P6 P7
+ P0B P1B P2B P3B P4B P5B P6B P7B
+ T0 T1 T2 T3 T4 T5 T6 T7
+ T0B T1B T2B T3B T4B T5B T6B T7B
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7
+ EN0B EN1B EN2B EN3B EN4B EN5B EN6B EN7B
+ CKA CKAB CKB CKBB CKL VDD VSS

* clock input buffers, 40 switch gates on each local clock
xcp1 CLKP ckp1 VDD VSS cg_inv
xcpn ckp ckp1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpp ckp ckp1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcn1 CLKN ckn1 VDD VSS cg_inv
xcnn ckn ckn1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnp ckn ckn1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reset release retimed on rising CLKP, so the ring is freed
* 1.25 ns before its next falling edge and no token is lost or doubled
xs1 VDD rs1 rm1 ckn ckp RSTN VDD VSS cg_ffr
xs2 rs1 rsync rm2 ckn ckp RSTN VDD VSS cg_ffr
xsi rsync rst VDD VSS cg_inv

* token ring, advances on falling CLKP
xff0 q7 q0 m0 ckp ckn rst VDD VSS cg_ffs
xff1 q0 q1 m1 ckp ckn rsync VDD VSS cg_ffr
xff2 q1 q2 m2 ckp ckn rsync VDD VSS cg_ffr
xff3 q2 q3 m3 ckp ckn rsync VDD VSS cg_ffr
xff4 q3 q4 m4 ckp ckn rsync VDD VSS cg_ffr
xff5 q4 q5 m5 ckp ckn rsync VDD VSS cg_ffr
xff6 q5 q6 m6 ckp ckn rsync VDD VSS cg_ffr
xff7 q6 q7 m7 ckp ckn rsync VDD VSS cg_ffr

* sampling phases, Pk = Qk and CLKP, glitch free because Qk moves while CLKP is low
* the NMOS edge of Pk ends tracking
xpg0 q0 ckp P0B VDD VSS cg_nandx
xpd0 P0B P0 VDD VSS cg_drv
xpg1 q1 ckp P1B VDD VSS cg_nandx
xpd1 P1B P1 VDD VSS cg_drv
xpg2 q2 ckp P2B VDD VSS cg_nandx
xpd2 P2B P2 VDD VSS cg_drv
xpg3 q3 ckp P3B VDD VSS cg_nandx
xpd3 P3B P3 VDD VSS cg_drv
xpg4 q4 ckp P4B VDD VSS cg_nandx
xpd4 P4B P4 VDD VSS cg_drv
xpg5 q5 ckp P5B VDD VSS cg_nandx
xpd5 P5B P5 VDD VSS cg_drv
xpg6 q6 ckp P6B VDD VSS cg_nandx
xpd6 P6B P6 VDD VSS cg_drv
xpg7 q7 ckp P7B VDD VSS cg_nandx
xpd7 P7B P7 VDD VSS cg_drv

* row latch clocks and the logic clock, on gates of their own
* Both row latch clocks stay high in reset, so every latch takes ROW as the logic holds it in
* reset: every write row on and every read row off, so no read inverter is on and the sum
* nodes sit at Vm when the output coupling capacitors are released.
xgcka q4 ckp ckaa VDD VSS cg_nand
xacka ckaa ckao VDD VSS cg_inv
xrcka ckao rst ckan VDD VSS cg_nor
xdcka ckan CKA VDD VSS cg_drv
xicka ckan ckai VDD VSS cg_inv
xdckab ckai CKAB VDD VSS cg_drv
xgckb q0 ckp ckba VDD VSS cg_nand
xackb ckba ckbo VDD VSS cg_inv
xrckb ckbo rst ckbn VDD VSS cg_nor
xdckb ckbn CKB VDD VSS cg_drv
xickb ckbn ckbi VDD VSS cg_inv
xdckbb ckbi CKBB VDD VSS cg_drv
xgckl q2 ckp ckln VDD VSS cg_nand
xdckl ckln CKL VDD VSS cg_drv

* stage-3 windows from the masters, which move on rising CLKP
* the delayed copy makes a break-before-make gap near 100 ps
xtd0a m1 td0a VDD VSS cg_inv
xtd0b td0a td0b VDD VSS cg_inv
xtg0 m1 td0b T0B VDD VSS cg_nandx
xtv0 T0B T0 VDD VSS cg_drv
xtd1a m2 td1a VDD VSS cg_inv
xtd1b td1a td1b VDD VSS cg_inv
xtg1 m2 td1b T1B VDD VSS cg_nandx
xtv1 T1B T1 VDD VSS cg_drv
xtd2a m3 td2a VDD VSS cg_inv
xtd2b td2a td2b VDD VSS cg_inv
xtg2 m3 td2b T2B VDD VSS cg_nandx
xtv2 T2B T2 VDD VSS cg_drv
xtd3a m4 td3a VDD VSS cg_inv
xtd3b td3a td3b VDD VSS cg_inv
xtg3 m4 td3b T3B VDD VSS cg_nandx
xtv3 T3B T3 VDD VSS cg_drv
xtd4a m5 td4a VDD VSS cg_inv
xtd4b td4a td4b VDD VSS cg_inv
xtg4 m5 td4b T4B VDD VSS cg_nandx
xtv4 T4B T4 VDD VSS cg_drv
xtd5a m6 td5a VDD VSS cg_inv
xtd5b td5a td5b VDD VSS cg_inv
xtg5 m6 td5b T5B VDD VSS cg_nandx
xtv5 T5B T5 VDD VSS cg_drv
xtd6a m7 td6a VDD VSS cg_inv
xtd6b td6a td6b VDD VSS cg_inv
xtg6 m7 td6b T6B VDD VSS cg_nandx
xtv6 T6B T6 VDD VSS cg_drv
xtd7a m0 td7a VDD VSS cg_inv
xtd7b td7a td7b VDD VSS cg_inv
xtg7 m0 td7b T7B VDD VSS cg_nandx
xtv7 T7B T7 VDD VSS cg_drv

* reset copies for the 16 enable drivers, so the ring's own reset lines keep their load
* and the ring leaves reset with one token
xre1 rst ren1 VDD VSS cg_inv
xre2 ren1 enrst VDD VSS cg_drv
xre3 enrst enrsn VDD VSS cg_drv

* buffer enables, set as the group's row latch closes and reset
* 1.25 ns before the path's sampler starts to track
* Held on in reset, while every write row is selected, so the buffers bring every cell
* to the bus level and no cell starts at a rail. Each driver is one gate from its latch
* node, as the plain drivers were, so EN and ENB keep their order at every edge.
xer0 q0 srb0 sr0 VDD VSS cg_nor
xes0 q5 sr0 srb0 VDD VSS cg_nor
xed0 srb0 enrsn EN0 VDD VSS cg_nandd
xedb0 sr0 enrst EN0B VDD VSS cg_nord
xer1 q1 srb1 sr1 VDD VSS cg_nor
xes1 q5 sr1 srb1 VDD VSS cg_nor
xed1 srb1 enrsn EN1 VDD VSS cg_nandd
xedb1 sr1 enrst EN1B VDD VSS cg_nord
xer2 q2 srb2 sr2 VDD VSS cg_nor
xes2 q5 sr2 srb2 VDD VSS cg_nor
xed2 srb2 enrsn EN2 VDD VSS cg_nandd
xedb2 sr2 enrst EN2B VDD VSS cg_nord
xer3 q3 srb3 sr3 VDD VSS cg_nor
xes3 q5 sr3 srb3 VDD VSS cg_nor
xed3 srb3 enrsn EN3 VDD VSS cg_nandd
xedb3 sr3 enrst EN3B VDD VSS cg_nord
xer4 q4 srb4 sr4 VDD VSS cg_nor
xes4 q1 sr4 srb4 VDD VSS cg_nor
xed4 srb4 enrsn EN4 VDD VSS cg_nandd
xedb4 sr4 enrst EN4B VDD VSS cg_nord
xer5 q5 srb5 sr5 VDD VSS cg_nor
xes5 q1 sr5 srb5 VDD VSS cg_nor
xed5 srb5 enrsn EN5 VDD VSS cg_nandd
xedb5 sr5 enrst EN5B VDD VSS cg_nord
xer6 q6 srb6 sr6 VDD VSS cg_nor
xes6 q1 sr6 srb6 VDD VSS cg_nor
xed6 srb6 enrsn EN6 VDD VSS cg_nandd
xedb6 sr6 enrst EN6B VDD VSS cg_nord
xer7 q7 srb7 sr7 VDD VSS cg_nor
xes7 q1 sr7 srb7 VDD VSS cg_nor
xed7 srb7 enrsn EN7 VDD VSS cg_nandd
xedb7 sr7 enrst EN7B VDD VSS cg_nord

* wire estimates to the sampler bank, the recombiner and the buffers
cwp0 P0 VSS 30f
cwpb0 P0B VSS 30f
cwt0 T0 VSS 40f
cwtb0 T0B VSS 40f
cwe0 EN0 VSS 40f
cweb0 EN0B VSS 40f
cwp1 P1 VSS 30f
cwpb1 P1B VSS 30f
cwt1 T1 VSS 40f
cwtb1 T1B VSS 40f
cwe1 EN1 VSS 40f
cweb1 EN1B VSS 40f
cwp2 P2 VSS 30f
cwpb2 P2B VSS 30f
cwt2 T2 VSS 40f
cwtb2 T2B VSS 40f
cwe2 EN2 VSS 40f
cweb2 EN2B VSS 40f
cwp3 P3 VSS 30f
cwpb3 P3B VSS 30f
cwt3 T3 VSS 40f
cwtb3 T3B VSS 40f
cwe3 EN3 VSS 40f
cweb3 EN3B VSS 40f
cwp4 P4 VSS 30f
cwpb4 P4B VSS 30f
cwt4 T4 VSS 40f
cwtb4 T4B VSS 40f
cwe4 EN4 VSS 40f
cweb4 EN4B VSS 40f
cwp5 P5 VSS 30f
cwpb5 P5B VSS 30f
cwt5 T5 VSS 40f
cwtb5 T5B VSS 40f
cwe5 EN5 VSS 40f
cweb5 EN5B VSS 40f
cwp6 P6 VSS 30f
cwpb6 P6B VSS 30f
cwt6 T6 VSS 40f
cwtb6 T6B VSS 40f
cwe6 EN6 VSS 40f
cweb6 EN6B VSS 40f
cwp7 P7 VSS 30f
cwpb7 P7B VSS 30f
cwt7 T7 VSS 40f
cwtb7 T7B VSS 40f
cwe7 EN7 VSS 40f
cweb7 EN7B VSS 40f
cwckl CKL VSS 20f
cwckp ckp VSS 50f
cwckn ckn VSS 50f

.ends clock_gen
