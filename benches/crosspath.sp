Trim DAC cross-path bench

.include circuit/storage_array.spice

* The codes move 5 ns after each point of a 20 ns grid that starts at 11.525 ns, which is
* about 2.7 ns into each frame, clear of the CKB (0 to 1.25 ns) and CKA (10 to 11.25 ns)
* windows in which the code latches take them. Group B takes a new code one frame after
* group A.
.param grid=11.525n

* Hold the enable latches, which have no reset, and the reset chain in their reset state for
* the operating point, and seed the bias lines. With device bypass, gmin stepping can end in
* a false state with the clock generator near mid-rail and IREF near 0 V, which the post
* script's start check catches.
.nodeset v(vg)=1.3 v(nbt)=0.65 v(vcas)=0.82
.ic v(xclk.sr0)=0 v(xclk.sr1)=0 v(xclk.sr2)=0 v(xclk.sr3)=0
+ v(xclk.sr4)=0 v(xclk.sr5)=0 v(xclk.sr6)=0 v(xclk.sr7)=0
+ v(xclk.srb0)=1.7 v(xclk.srb1)=1.7 v(xclk.srb2)=1.7 v(xclk.srb3)=1.7
+ v(xclk.srb4)=1.7 v(xclk.srb5)=1.7 v(xclk.srb6)=1.7 v(xclk.srb7)=1.7
+ v(xclk.rst)=1.7 v(xclk.rsync)=0

* Tighten the relative tolerance
* The row asks for 50 uV on the write bus. At the default reltol of 1e-3 the same run read
* 0.47 LSB of crosstalk and 1.6 mV of NBT ripple, at 1e-4 0.17 LSB and 0.35 mV.
.options reltol=1e-4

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

* input shorted through the 100 Ohm differential source
vsrc src 0 0.9
rsp src inp 50
rsn src inn 50

* bias, front end and phases
xbias vdd 0 iref vg nbf vgo nbt vcas bias
xin inp inn fp fn vg nbf rstn vdd 0 input_buffer
xclk clkp clkn rstn
+ p0 p1 p2 p3 p4 p5 p6 p7 p0b p1b p2b p3b p4b p5b p6b p7b
+ t0 t1 t2 t3 t4 t5 t6 t7 t0b t1b t2b t3b t4b t5b t6b t7b
+ en0 en1 en2 en3 en4 en5 en6 en7 en0b en1b en2b en3b en4b en5b en6b en7b
+ cka ckab ckb ckbb ckl vdd 0 clock_gen

* row driver load estimates on the latch clocks, 32 latch gates and 80 fF of wire, and the
* bank's own wire estimates of the top level (code latch clocks and the input runs)
ccka cka 0 140f
cckab ckab 0 140f
cckb ckb 0 140f
cckbb ckbb 0 140f
cwfp fp 0 100f
cwfn fn 0 100f

* Path 0 runs its step codes first, while its level still drifts after reset, then holds +63.
* The others move only once path 0 has held +63 for three frames, and quiet frames follow, so
* the reference line runs through late frames on both sides. Paths 1 to 7 share one
* magnitude and one sign pin, so they change together between 0, +63 and -63, the worst
* case for NBT.
* frame    0   1   2   3   4   5   6   7   8   9  10  11  12  13  14  15  16  17  18  19
* path 0  32  32  31  16  15   1   0  -1  63  63  63  63  63  63  63  63  63  63  63  63
* others   0   0   0   0   0   0   0   0   0   0   0  63 -63  63   0 -63   0   0   0   0
vpath0 path_0 0 pwl(
+ 0 0 {grid+45n} 0 {grid+45.1n} {vdd} {grid+65n} {vdd} {grid+65.1n} 0
+ {grid+85n} 0 {grid+85.1n} {vdd} {grid+125n} {vdd} {grid+125.1n} 0
+ {grid+145n} 0 {grid+145.1n} {vdd})
vpath1 path_1 0 pwl(
+ 0 0 {grid+45n} 0 {grid+45.1n} {vdd} {grid+65n} {vdd} {grid+65.1n} 0
+ {grid+85n} 0 {grid+85.1n} {vdd} {grid+105n} {vdd} {grid+105.1n} 0
+ {grid+165n} 0 {grid+165.1n} {vdd})
vpath2 path_2 0 pwl(
+ 0 0 {grid+45n} 0 {grid+45.1n} {vdd} {grid+65n} {vdd} {grid+65.1n} 0
+ {grid+85n} 0 {grid+85.1n} {vdd} {grid+105n} {vdd} {grid+105.1n} 0
+ {grid+165n} 0 {grid+165.1n} {vdd})
vpath3 path_3 0 pwl(
+ 0 0 {grid+45n} 0 {grid+45.1n} {vdd} {grid+65n} {vdd} {grid+65.1n} 0
+ {grid+85n} 0 {grid+85.1n} {vdd} {grid+105n} {vdd} {grid+105.1n} 0
+ {grid+165n} 0 {grid+165.1n} {vdd})
vpath4 path_4 0 pwl(
+ 0 0 {grid+45n} 0 {grid+45.1n} {vdd} {grid+85n} {vdd} {grid+85.1n} 0
+ {grid+165n} 0 {grid+165.1n} {vdd})
vpath5 path_5 0 pwl(
+ 0 {vdd} {grid+45n} {vdd} {grid+45.1n} 0 {grid+165n} 0 {grid+165.1n} {vdd})
vpath6 path_6 0 pwl(
+ 0 0 {grid+145n} 0 {grid+145.1n} {vdd} {grid+165n} {vdd} {grid+165.1n} 0)
vmagnitude others_magnitude 0 pwl(
+ 0 0 {grid+225n} 0 {grid+225.1n} {vdd} {grid+285n} {vdd} {grid+285.1n} 0
+ {grid+305n} 0 {grid+305.1n} {vdd} {grid+325n} {vdd} {grid+325.1n} 0)
vsign others_sign 0 pwl(
+ 0 0 {grid+245n} 0 {grid+245.1n} {vdd} {grid+265n} {vdd} {grid+265.1n} 0
+ {grid+305n} 0 {grid+305.1n} {vdd} {grid+325n} {vdd} {grid+325.1n} 0)
rpath0 path_0 t0_0 1k
rpath1 path_1 t0_1 1k
rpath2 path_2 t0_2 1k
rpath3 path_3 t0_3 1k
rpath4 path_4 t0_4 1k
rpath5 path_5 t0_5 1k
rpath6 path_6 t0_6 1k
rmagnitude others_magnitude om 1k
rsign others_sign os 1k

* sampler bank
xsb vdd 0 fp fn
+ p0 p1 p2 p3 p4 p5 p6 p7 p0b p1b p2b p3b p4b p5b p6b p7b
+ en0 en1 en2 en3 en4 en5 en6 en7 en0b en1b en2b en3b en4b en5b en6b en7b
+ cka ckab ckb ckbb
+ t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t0_6
+ om om om om om om os
+ om om om om om om os
+ om om om om om om os
+ om om om om om om os
+ om om om om om om os
+ om om om om om om os
+ om om om om om om os
+ nbt vcas wp0 wp1 wp2 wp3 wp4 wp5 wp6 wp7 wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 sampler_bank

* path 0 writes row 0 of its array, every read row off, its read buses loaded
xarr0 wp0 wn0 rdp0 rdn0
+ vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 storage_array
xrl vdd 0 rdp0 rdp1 rdp2 rdp3 rdp4 rdp5 rdp6 rdp7 rdn0 rdn1 rdn2 rdn3 rdn4 rdn5 rdn6 rdn7 read_load

* the other write buses
xload1 wp1 wn1 vdd 0 write_load
xload2 wp2 wn2 vdd 0 write_load
xload3 wp3 wn3 vdd 0 write_load
xload4 wp4 wn4 vdd 0 write_load
xload5 wp5 wn5 vdd 0 write_load
xload6 wp6 wn6 vdd 0 write_load
xload7 wp7 wn7 vdd 0 write_load

* Load a write bus as a storage array with one write row on and every read row off
* With the read rows off, the 15 idle cells reach the bus only through their write switch
* junctions and overlaps, so they are kept as one m=15 switch per side.
.subckt write_load wp wn vdd vss
xcell wp wn rdp rdn vdd vss vss vdd vdd vss storage_cell
xinp wp vss idlep vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xipp wp vdd idlep vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn wn vss idlen vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xipn wn vdd idlen vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcip idlep vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 m=15
xcin idlen vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 m=15
cwp wp vss 40f
cwn wn vss 40f
.ends write_load

.control
set num_threads=1
save v(wp0) v(wn0) v(nbt) v(vcas) v(iref) v(en0) v(p0) v(cka) v(ckb) v(t0_0) v(t0_1) v(t0_2) v(t0_3) v(t0_4) v(t0_5) v(t0_6) v(om) v(os) i(vdd)
* Solve the operating point with device bypass, and again without it where IREF shows the
* false state that bypass can leave after gmin stepping
tran 50p 0.1n
if v(iref)[0] < 0.3
  echo "start: false operating point, solving again without device bypass"
  option bypass=0
end
tran 50p 432n

set wr_singlescale
set wr_vecnames
wrdata crosspath.txt v(wp0) v(wn0) v(nbt) v(vcas) v(iref) v(en0) v(p0) v(cka) v(ckb) v(t0_0) v(t0_1) v(t0_2) v(t0_3) v(t0_4) v(t0_5) v(t0_6) v(om) v(os)
.endc
.end
