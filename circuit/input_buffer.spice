* Input buffer
.subckt input_buffer INP INN OUTP OUTN VG NBF RSTN VDD VSS

* Couple the inputs
xcp INP gp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 $ 2 pF, 800 kHz corner with 100 kOhm
xcn INN gn sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 $ 2 pF, 800 kHz corner with 100 kOhm

* Bias the follower gates
xrp VG gp VSS sky130_fd_pr__res_high_po W=0.35 L=100 $ 100 kOhm
xrn VG gn VSS sky130_fd_pr__res_high_po W=0.35 L=100 $ 100 kOhm

* Short the gate resistors in reset
xsp gp RSTN VG VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 10 kOhm once VG passes 0.8 V
xsn gn RSTN VG VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 10 kOhm once VG passes 0.8 V

* Follow the inputs
* Each follower sits in its own isolated p-well with the body tied to the source.
xfp VDD gp OUTP OUTP sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.8 mA, gm 13 mS, VG 1.40 V at ss_cold
xfn VDD gn OUTN OUTN sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.8 mA, gm 13 mS, VG 1.40 V at ss_cold

* Sink the follower current
xkp OUTP NBF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=80 mult=80 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.8 mA, 80 NBF fingers
xkn OUTN NBF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=80 mult=80 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.8 mA, 80 NBF fingers

.ends input_buffer
