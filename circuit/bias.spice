* Bias generator
.subckt bias VDD VSS IREF VG NBF VGO NBT VCAS

* Mirror the host reference
xref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA, same finger as the follower sinks
xpbn pb IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA
xpb pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 m=10 mult=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 uA a finger, small so pb is up within 20 ns

* Bias the follower sinks
xnbfp NBF pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 m=10 mult=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 10 uA
xnbf NBF NBF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one sink finger

* Bias the output amplifier
xvgop VGO pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 16 uA
xvgo VGO VGO VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one amplifier finger at 16 uA, 23 uA at the amplifier drain voltage

* Set the trim DAC reference
xnbtp NBT pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 16 uA, charges the DAC gates within 0.2 us
xnbt NBT NBT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=24 mult=24 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.67 uA a finger, about 0.64 uA in a cascoded DAC sink near 0.27 V

* Set the trim DAC cascode gate
* The cascode overlaps couple every steering edge onto VCAS and the sinks follow it, so the
* line gets 7 pF of gate and enough current to recover within a frame.
xcbs cbp NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=48 mult=48 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 uA from 48 NBT fingers, charges 8 pF within 0.25 us
xcbp cbp cbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 30 uA
xcbm VCAS cbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 30 uA
xcbd VCAS VCAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ near 0.82 V, so the sink drains sit near 0.27 V
xcbc VSS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 7 pF of gate

* Set the signal common mode
xvmn vm vm VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit inverter, 52 uA
xvmp vm vm VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit inverter, 52 uA

* Copy one follower finger
* The cmloop bench breaks the loop by opening xrg for AC only, so keep its name.
xrg VG vgr VSS sky130_fd_pr__res_high_po W=0.35 L=6 $ 7 kOhm
xfr VDD vgr fb fb sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/40 of a follower, 20 uA
xsr fb IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 sink fingers on IREF, which is up before NBF

* Compare the replica with Vm
xtail tail pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 uA
xin1 d1 fb tail tail sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA, gm 28 uS
xin2 d2 vm tail tail sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA, gm 28 uS

* Mirror both sides onto VG
xd1 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA
xd2 d2 d2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA
xm1 pm d1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 uA
xpm pm pm VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 uA, long for low gds at 0.3 V
xpo VG pm VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 uA, long for low gds at 0.3 V
xm2 VG d2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 uA

* Compensate the loop
xcc VG VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 $ 2 pF, unity gain near 7.5 MHz

* Pull VG up at start-up
* The OTA sources at most 16 uA, far too little for the 4 pF that the reset switches hang on VG.
* A skewed inverter on the replica output trips about 60 mV below Vm, so the pull-up only runs
* while VG is well short of its value and is off in operation.
xdn det fb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trips 60 mV below Vm, 3 uA
xdp det fb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trips 60 mV below Vm, 3 uA
xbn boost det VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xbp boost det VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xpu VG boost VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 110 to 230 uA

.ends bias
