* Read bus loads

* Self-biased copy of the read inverter on one read bus, gain near -1
* The always-on header and footer match the read inverter's enable stack.
.subckt read_bus_load RD VDD VSS
xlep h VSS VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlp RD RD h VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xln RD RD l VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlen l VDD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends read_bus_load

* Loads of the eight paths' read buses
* Kept apart from the storage arrays and placed right after the sampler bank in the top level,
* so that a block deck of the front end, the bank and these loads draws the whole circuit's
* mismatch for each of them.
.subckt read_load VDD VSS
+ RDP0 RDP1 RDP2 RDP3 RDP4 RDP5 RDP6 RDP7 RDN0 RDN1 RDN2 RDN3 RDN4 RDN5 RDN6 RDN7
xp0 RDP0 VDD VSS read_bus_load
xn0 RDN0 VDD VSS read_bus_load
xp1 RDP1 VDD VSS read_bus_load
xn1 RDN1 VDD VSS read_bus_load
xp2 RDP2 VDD VSS read_bus_load
xn2 RDN2 VDD VSS read_bus_load
xp3 RDP3 VDD VSS read_bus_load
xn3 RDN3 VDD VSS read_bus_load
xp4 RDP4 VDD VSS read_bus_load
xn4 RDN4 VDD VSS read_bus_load
xp5 RDP5 VDD VSS read_bus_load
xn5 RDN5 VDD VSS read_bus_load
xp6 RDP6 VDD VSS read_bus_load
xn6 RDN6 VDD VSS read_bus_load
xp7 RDP7 VDD VSS read_bus_load
xn7 RDN7 VDD VSS read_bus_load
.ends read_load
