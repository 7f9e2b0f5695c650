* Sampler bank

* Dynamic code latch: holds a trim bit on the inverter gate for one frame
.subckt trim_latch D CK CKB Q QB VDD VSS
xtn D CK Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp D CKB Q VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.52 ps=2.52
.ends trim_latch

* One unit path: track-and-hold, switched-inverter buffer and trim DAC
.subckt sampler_path INP INN P PB EN ENB CK CKB B0 B1 B2 B3 B4 B5 B6 NBT VCAS WP WN VDD VSS

* samplers, NMOS half sized for 0.25 ns with 500 fF at ss_cold
xsnp INP P cp VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xspp INP PB cp VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsnn INN P cn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xspn INN PB cn VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xc1p cp VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xc1n cn VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* buffers, two unit skewed inverters at 104 uA, Vm 0.65 V, 1.1 ns with the hold cap at ss_cold
xbhp bhp ENB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbpp WP cp bhp VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbnp WP cp blp VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xblp blp EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbhn bhn ENB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbpn WN cn bhn VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbnn WN cn bln VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbln bln EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* switched self-biased loads, gain near -1
xlhp lhp ENB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlpp WP WP lhp VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlnp WP WP llp VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xllp llp EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlhn lhn ENB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlpn WN WN lhn VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlnn WN WN lln VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlln lln EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* trim DAC, binary sinks mirrored from NBT, about 0.6 uA a W=1 L=1 finger
* Every sink conducts all the time, steered to the bus or to the dump, so no drain ever
* falls to VSS and kicks NBT when a code or an enable changes.
* LSB moves a write bus by about 0.5 mV at tt
* Unit fingers, the reference diode's own, because the kit gives each width bin its own
* threshold. mult scales the single mismatch draw of m copies to the bit's whole area.
xd0 s0 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1 s1 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 s2 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 s3 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 s4 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5 s5 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascodes, 0.5 um of lvt width per finger
* The bus and the dump sit tens of mV apart, so an unshielded sink drain would move at every
* steering change and couple through its overlap onto NBT. The cascode holds it still.
xc0 c0 VCAS s0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=2 ps=2
xc1 c1 VCAS s1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2 c2 VCAS s2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3 c3 VCAS s3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc4 c4 VCAS s4 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc5 c5 VCAS s5 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* code latches, taken with the group's row lines
xq0 B0 CK CKB q0 qb0 VDD VSS trim_latch
xq1 B1 CK CKB q1 qb1 VDD VSS trim_latch
xq2 B2 CK CKB q2 qb2 VDD VSS trim_latch
xq3 B3 CK CKB q3 qb3 VDD VSS trim_latch
xq4 B4 CK CKB q4 qb4 VDD VSS trim_latch
xq5 B5 CK CKB q5 qb5 VDD VSS trim_latch
xq6 B6 CK CKB q6 qb6 VDD VSS trim_latch

* bit steering, bus and dump switches alike so the drain sees the same load either way
* lvt for overdrive at Vm and ss_cold, about 10 mV drop at each bit's current
xkb0 dac q0 c0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkd0 dump qb0 c0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkb1 dac q1 c1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkd1 dump qb1 c1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkb2 dac q2 c2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkd2 dump qb2 c2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkb3 dac q3 c3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkd3 dump qb3 c3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkb4 dac q4 c4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd4 dump qb4 c4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb5 dac q5 c5 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkd5 dump qb5 c5 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sign then enable, q6 high sinks from WN
* The enable switch sits next to the bus, so a sign change while EN is low never
* reaches the floating bus or the cell it still holds.
xsp sp qb6 dac VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xep WP EN sp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn sn q6 dac VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen WN EN sn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* whole code to the dump while EN is low, half width matches the two switches in series
xed dump ENB dac VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dump, an always-on copy of the bus load that holds Vm under the whole code
xdh dh VSS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdp dump dump dh VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn dump dump dl VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdl dl VDD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends sampler_path

.subckt sampler_bank VDD VSS INP INN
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
+ NBT VCAS WP0 WP1 WP2 WP3 WP4 WP5 WP6 WP7 WN0 WN1 WN2 WN3 WN4 WN5 WN6 WN7

xpath0 INP INN P0 P0B EN0 EN0B CKA CKAB TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 TRIM0_5 TRIM0_6 NBT VCAS WP0 WN0 VDD VSS sampler_path
xpath1 INP INN P1 P1B EN1 EN1B CKA CKAB TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5 TRIM1_6 NBT VCAS WP1 WN1 VDD VSS sampler_path
xpath2 INP INN P2 P2B EN2 EN2B CKA CKAB TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM2_5 TRIM2_6 NBT VCAS WP2 WN2 VDD VSS sampler_path
xpath3 INP INN P3 P3B EN3 EN3B CKA CKAB TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 TRIM3_5 TRIM3_6 NBT VCAS WP3 WN3 VDD VSS sampler_path
xpath4 INP INN P4 P4B EN4 EN4B CKB CKBB TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3 TRIM4_4 TRIM4_5 TRIM4_6 NBT VCAS WP4 WN4 VDD VSS sampler_path
xpath5 INP INN P5 P5B EN5 EN5B CKB CKBB TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3 TRIM5_4 TRIM5_5 TRIM5_6 NBT VCAS WP5 WN5 VDD VSS sampler_path
xpath6 INP INN P6 P6B EN6 EN6B CKB CKBB TRIM6_0 TRIM6_1 TRIM6_2 TRIM6_3 TRIM6_4 TRIM6_5 TRIM6_6 NBT VCAS WP6 WN6 VDD VSS sampler_path
xpath7 INP INN P7 P7B EN7 EN7B CKB CKBB TRIM7_0 TRIM7_1 TRIM7_2 TRIM7_3 TRIM7_4 TRIM7_5 TRIM7_6 NBT VCAS WP7 WN7 VDD VSS sampler_path

.ends sampler_bank
