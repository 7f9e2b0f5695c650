* Storage cell

.subckt storage_cell WP WN RDP RDN W WB R RB VDD VSS

* write switches, NMOS half carries the 0.65 V common mode
* sized with the buffer for 1.1 ns at ss_cold, 7 time constants in 7.5 ns
xwnp WP W sp VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwpp WP WB sp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwnn WN W sn VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwpn WN WB sn VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitors, 500 fF
xcp sp VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcn sn VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* tri-state read inverters
* PMOS 3/1 keeps the trip-point offset near 2 mV a side
xrep1 hp RB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrpp RDP sp hp VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrnp RDP sp lp VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xren1 lp R VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep2 hn RB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrpn RDN sn hn VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrnn RDN sn ln VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xren2 ln R VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimate, cap to read gate and switch
cwp sp VSS 3f
cwn sn VSS 3f

.ends storage_cell
