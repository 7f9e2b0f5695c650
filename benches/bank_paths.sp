Sampler bank paths with a tone

* The bank's own netlist, schematic or extracted, is included ahead of this deck by
* scripts/bank_paths.py, which also writes the control section.
.include circuit/bias.spice
.include circuit/input_buffer.spice
.include circuit/clock_gen.spice

* Hold the enable latches and the reset chain in their reset state for the operating point,
* and seed the bias lines, as in the cross-path bench.
.ic v(xclk.sr0)=0 v(xclk.sr1)=0 v(xclk.sr2)=0 v(xclk.sr3)=0
+ v(xclk.sr4)=0 v(xclk.sr5)=0 v(xclk.sr6)=0 v(xclk.sr7)=0
+ v(xclk.srb0)={vdd} v(xclk.srb1)={vdd} v(xclk.srb2)={vdd} v(xclk.srb3)={vdd}
+ v(xclk.srb4)={vdd} v(xclk.srb5)={vdd} v(xclk.srb6)={vdd} v(xclk.srb7)={vdd}
+ v(xclk.rst)={vdd} v(xclk.rsync)=0
.nodeset v(vg)=1.3 v(nbt)=0.65 v(vcas)=0.82

* supplies and host reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* complementary 400 MHz clock, 50 ps edges through 50 Ohm
vckp ckps 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
vckn ckns 0 pulse({vdd} 0 0.5n 50p 50p 1.2n 2.5n)
rckp ckps clkp 50
rckn ckns clkn 50

* reset released between clock edges
vrst rsts 0 pwl(0 0 8.7n 0 8.8n {vdd})
rrst rsts rstn 1k

* 100 mV peak differential tone through 50 Ohm a side
* 40.625 MHz moves 13/16 of a cycle a frame, so eight frames put each path's samples on
* eight phases spread over the whole cycle. The tone rises over two cycles from 20 ns.
.param fin=40.625e6 ton=20n
bsp vsp 0 v=0.9+0.05*min(max((time-ton)*fin/2,0),1)*sin(2*pi*fin*(time-ton))
bsn vsn 0 v=0.9-0.05*min(max((time-ton)*fin/2,0),1)*sin(2*pi*fin*(time-ton))
rsp vsp inp 50
rsn vsn inn 50

* bias, front end and phases
xbias vdd 0 iref vg nbf vgo nbt vcas bias
xin inp inn fp fn vg nbf rstn vdd 0 input_buffer
xclk clkp clkn rstn
+ p0 p1 p2 p3 p4 p5 p6 p7 p0b p1b p2b p3b p4b p5b p6b p7b
+ t0 t1 t2 t3 t4 t5 t6 t7 t0b t1b t2b t3b t4b t5b t6b t7b
+ en0 en1 en2 en3 en4 en5 en6 en7 en0b en1b en2b en3b en4b en5b en6b en7b
+ cka ckab ckb ckbb ckl vdd 0 clock_gen

* row driver loads on the latch clocks and the top-level wire estimates
ccka cka 0 140f
cckab ckab 0 140f
cckb ckb 0 140f
cckbb ckbb 0 140f
cwfp fp 0 100f
cwfn fn 0 100f

* every code at zero
vtrim trims 0 0
rtrim trims trim 1k

* sampler bank
xsb vdd 0 fp fn
+ p0 p1 p2 p3 p4 p5 p6 p7 p0b p1b p2b p3b p4b p5b p6b p7b
+ en0 en1 en2 en3 en4 en5 en6 en7 en0b en1b en2b en3b en4b en5b en6b en7b
+ cka ckab ckb ckbb
+ trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim
+ nbt vcas wp0 wp1 wp2 wp3 wp4 wp5 wp6 wp7 wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 sampler_bank

* write buses, loaded as in the track bench
xlp0 wp0 vdd 0 bus_load
xlp1 wp1 vdd 0 bus_load
xlp2 wp2 vdd 0 bus_load
xlp3 wp3 vdd 0 bus_load
xlp4 wp4 vdd 0 bus_load
xlp5 wp5 vdd 0 bus_load
xlp6 wp6 vdd 0 bus_load
xlp7 wp7 vdd 0 bus_load
xln0 wn0 vdd 0 bus_load
xln1 wn1 vdd 0 bus_load
xln2 wn2 vdd 0 bus_load
xln3 wn3 vdd 0 bus_load
xln4 wn4 vdd 0 bus_load
xln5 wn5 vdd 0 bus_load
xln6 wn6 vdd 0 bus_load
xln7 wn7 vdd 0 bus_load

* Load a write bus as 15 idle write switches and one on with its cell
.subckt bus_load bus VDD VSS
xon bus VDD cell VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xop bus VSS cell VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcell cell VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xin bus VSS idle VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xip bus VDD idle VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bus_load
