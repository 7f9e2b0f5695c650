* Sampler bank

* One unit path: track-and-hold, switched-inverter buffer and trim DAC
.subckt sampler_path INP INN P PB EN ENB B0 B1 B2 B3 B4 B5 B6 NBT WP WN VDD VSS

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

* trim DAC, binary sinks mirrored from NBT (0.53 uA a W=1 L=1 finger)
* LSB 0.53 uA moves a write bus by about 0.5 mV at tt
xd0 s0 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1 s1 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 s2 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 s3 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd4 s4 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xd5 s5 NBT VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xk0 dac B0 s0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk1 dac B1 s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk2 dac B2 s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk3 dac B3 s3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk4 dac B4 s4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk5 dac B5 s5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC off with the buffer, or it would pull the floating write bus
xke dsw EN dac VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sign steering, B6 high sinks from WN
xsgn sgnb B6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsgp sgnb B6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp WP sgnb dsw VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn WN B6 dsw VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cwc1 cp VSS 5f
cwc2 cn VSS 5f

.ends sampler_path

.subckt sampler_bank VDD VSS INP INN
+ P0 P1 P2 P3 P4 P5 P6 P7 P0B P1B P2B P3B P4B P5B P6B P7B
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN0B EN1B EN2B EN3B EN4B EN5B EN6B EN7B
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 TRIM0_5 TRIM0_6
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5 TRIM1_6
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM2_5 TRIM2_6
+ TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 TRIM3_5 TRIM3_6
+ TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3 TRIM4_4 TRIM4_5 TRIM4_6
+ TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3 TRIM5_4 TRIM5_5 TRIM5_6
+ TRIM6_0 TRIM6_1 TRIM6_2 TRIM6_3 TRIM6_4 TRIM6_5 TRIM6_6
+ TRIM7_0 TRIM7_1 TRIM7_2 TRIM7_3 TRIM7_4 TRIM7_5 TRIM7_6
+ NBT WP0 WP1 WP2 WP3 WP4 WP5 WP6 WP7 WN0 WN1 WN2 WN3 WN4 WN5 WN6 WN7

xpath0 INP INN P0 P0B EN0 EN0B TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 TRIM0_5 TRIM0_6 NBT WP0 WN0 VDD VSS sampler_path
xpath1 INP INN P1 P1B EN1 EN1B TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5 TRIM1_6 NBT WP1 WN1 VDD VSS sampler_path
xpath2 INP INN P2 P2B EN2 EN2B TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM2_5 TRIM2_6 NBT WP2 WN2 VDD VSS sampler_path
xpath3 INP INN P3 P3B EN3 EN3B TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 TRIM3_5 TRIM3_6 NBT WP3 WN3 VDD VSS sampler_path
xpath4 INP INN P4 P4B EN4 EN4B TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3 TRIM4_4 TRIM4_5 TRIM4_6 NBT WP4 WN4 VDD VSS sampler_path
xpath5 INP INN P5 P5B EN5 EN5B TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3 TRIM5_4 TRIM5_5 TRIM5_6 NBT WP5 WN5 VDD VSS sampler_path
xpath6 INP INN P6 P6B EN6 EN6B TRIM6_0 TRIM6_1 TRIM6_2 TRIM6_3 TRIM6_4 TRIM6_5 TRIM6_6 NBT WP6 WN6 VDD VSS sampler_path
xpath7 INP INN P7 P7B EN7 EN7B TRIM7_0 TRIM7_1 TRIM7_2 TRIM7_3 TRIM7_4 TRIM7_5 TRIM7_6 NBT WP7 WN7 VDD VSS sampler_path

* input wire estimates, one long run per side across the eight paths
cwip INP VSS 100f
cwin INN VSS 100f

.ends sampler_bank
