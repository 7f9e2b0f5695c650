* Output amplifier
.subckt output_amp INP INN OUTP OUTN VGO RSTN VDD VSS

* Couple the sum nodes
xcp INP gp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF
xcn INN gn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF

* Bias the amplifier gates
xrp VGO gp VSS sky130_fd_pr__res_high_po W=0.35 L=100 $ 100 kOhm
xrn VGO gn VSS sky130_fd_pr__res_high_po W=0.35 L=100 $ 100 kOhm

* Short the gate resistors in reset
xsp gp RSTN VGO VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 kOhm at ss_cold with VGO near 0.9 V
xsn gn RSTN VGO VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 kOhm at ss_cold with VGO near 0.9 V

* Amplify
xap OUTP gp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=48 mult=48 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.1 mA, gm 11 mS, 48 VGO fingers
xan OUTN gn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=48 mult=48 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.1 mA, gm 11 mS, 48 VGO fingers

* Load the drains
xlp VDD OUTP VSS sky130_fd_pr__res_high_po W=5.73 L=3.5 $ 270 Ohm, pole above 450 MHz with 1 pF at ss_cold
xln VDD OUTN VSS sky130_fd_pr__res_high_po W=5.73 L=3.5 $ 270 Ohm, pole above 450 MHz with 1 pF at ss_cold

.ends output_amp
