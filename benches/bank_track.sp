Sampler bank track time constant

* Set the input level and step
.param vcm=0.65 swing=25m

* Supply the bank
vdd VDD 0 {vdd}
vss VSS 0 0

* Drive the input from 50 Ohm a side, toggling 0.4 ns into every window
vinp srcp 0 pulse({vcm-swing} {vcm+swing} 0.4n 50p 50p 2.45n 5n)
vinn srcn 0 pulse({vcm+swing} {vcm-swing} 0.4n 50p 50p 2.45n 5n)
rsp srcp INP 50
rsn srcn INN 50

* Bias the trim DAC with one unit sink's diode at 0.6 uA and a cascode gate
ibias VDD NBT 0.6u
xnbt NBT NBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcas VCAS 0 0.82

* Buffer each phase with an inverter pair from a source with 50 ps edges
.subckt driver in out outb VDD VSS
xn1 outb in VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 outb in VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out outb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out outb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends driver

* Estimate the storage array on a write bus as 15 idle write switches and one on with its cell
.subckt bus_load bus VDD VSS
xon bus VDD cell VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xop bus VSS cell VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcell cell VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xin bus VSS idle VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xip bus VDD idle VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bus_load

* Run the sampling phases, Pk high from 2.5k to 2.5k + 1.25 ns
vp0 p0 0 pulse(0 {vdd} 0.0n 50p 50p 1.2n 20n)
vp1 p1 0 pulse(0 {vdd} 2.5n 50p 50p 1.2n 20n)
vp2 p2 0 pulse(0 {vdd} 5.0n 50p 50p 1.2n 20n)
vp3 p3 0 pulse(0 {vdd} 7.5n 50p 50p 1.2n 20n)
vp4 p4 0 pulse(0 {vdd} 10.0n 50p 50p 1.2n 20n)
vp5 p5 0 pulse(0 {vdd} 12.5n 50p 50p 1.2n 20n)
vp6 p6 0 pulse(0 {vdd} 15.0n 50p 50p 1.2n 20n)
vp7 p7 0 pulse(0 {vdd} 17.5n 50p 50p 1.2n 20n)
xdp0 p0 P0 P0B VDD VSS driver
xdp1 p1 P1 P1B VDD VSS driver
xdp2 p2 P2 P2B VDD VSS driver
xdp3 p3 P3 P3B VDD VSS driver
xdp4 p4 P4 P4B VDD VSS driver
xdp5 p5 P5 P5B VDD VSS driver
xdp6 p6 P6 P6B VDD VSS driver
xdp7 p7 P7 P7B VDD VSS driver

* Run the enables, group A from 11.25 to 2.5k + 18.75 ns and group B from 1.25 to 2.5k - 1.25 ns
ven0 en0 0 pulse(0 {vdd} 11.25n 50p 50p 7.45n 20n)
ven1 en1 0 pulse(0 {vdd} 11.25n 50p 50p 9.95n 20n)
ven2 en2 0 pulse(0 {vdd} 11.25n 50p 50p 12.45n 20n)
ven3 en3 0 pulse(0 {vdd} 11.25n 50p 50p 14.95n 20n)
ven4 en4 0 pulse(0 {vdd} 1.25n 50p 50p 7.45n 20n)
ven5 en5 0 pulse(0 {vdd} 1.25n 50p 50p 9.95n 20n)
ven6 en6 0 pulse(0 {vdd} 1.25n 50p 50p 12.45n 20n)
ven7 en7 0 pulse(0 {vdd} 1.25n 50p 50p 14.95n 20n)
xde0 en0 EN0 EN0B VDD VSS driver
xde1 en1 EN1 EN1B VDD VSS driver
xde2 en2 EN2 EN2B VDD VSS driver
xde3 en3 EN3 EN3B VDD VSS driver
xde4 en4 EN4 EN4B VDD VSS driver
xde5 en5 EN5 EN5B VDD VSS driver
xde6 en6 EN6 EN6B VDD VSS driver
xde7 en7 EN7 EN7B VDD VSS driver

* Clock the code latches, CKA with P4 and CKB with P0
vcka cka 0 pulse(0 {vdd} 10.0n 50p 50p 1.2n 20n)
vckb ckb 0 pulse(0 {vdd} 0.0n 50p 50p 1.2n 20n)
xdka cka CKA CKAB VDD VSS driver
xdkb ckb CKB CKBB VDD VSS driver

* Hold every code at zero
vtrim TRIM VSS 0

* Place the bank
xdut VDD VSS INP INN
+ P0 P1 P2 P3 P4 P5 P6 P7 P0B P1B P2B P3B P4B P5B P6B P7B
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN0B EN1B EN2B EN3B EN4B EN5B EN6B EN7B
+ CKA CKAB CKB CKBB
+ TRIM TRIM TRIM TRIM TRIM TRIM TRIM
+ TRIM TRIM TRIM TRIM TRIM TRIM TRIM
+ TRIM TRIM TRIM TRIM TRIM TRIM TRIM
+ TRIM TRIM TRIM TRIM TRIM TRIM TRIM
+ TRIM TRIM TRIM TRIM TRIM TRIM TRIM
+ TRIM TRIM TRIM TRIM TRIM TRIM TRIM
+ TRIM TRIM TRIM TRIM TRIM TRIM TRIM
+ TRIM TRIM TRIM TRIM TRIM TRIM TRIM
+ NBT VCAS WP0 WP1 WP2 WP3 WP4 WP5 WP6 WP7 WN0 WN1 WN2 WN3 WN4 WN5 WN6 WN7 sampler_bank

* Load the write buses
xlp0 WP0 VDD VSS bus_load
xlp1 WP1 VDD VSS bus_load
xlp2 WP2 VDD VSS bus_load
xlp3 WP3 VDD VSS bus_load
xlp4 WP4 VDD VSS bus_load
xlp5 WP5 VDD VSS bus_load
xlp6 WP6 VDD VSS bus_load
xlp7 WP7 VDD VSS bus_load
xln0 WN0 VDD VSS bus_load
xln1 WN1 VDD VSS bus_load
xln2 WN2 VDD VSS bus_load
xln3 WN3 VDD VSS bus_load
xln4 WN4 VDD VSS bus_load
xln5 WN5 VDD VSS bus_load
xln6 WN6 VDD VSS bus_load
xln7 WN7 VDD VSS bus_load

.control
set num_threads=1
save v(INP) v(INN)
+ v(xdut.xpath0.cp) v(xdut.xpath0.cn) v(xdut.xpath1.cp) v(xdut.xpath1.cn)
+ v(xdut.xpath2.cp) v(xdut.xpath2.cn) v(xdut.xpath3.cp) v(xdut.xpath3.cn)
+ v(xdut.xpath4.cp) v(xdut.xpath4.cn) v(xdut.xpath5.cp) v(xdut.xpath5.cn)
+ v(xdut.xpath6.cp) v(xdut.xpath6.cn) v(xdut.xpath7.cp) v(xdut.xpath7.cn)
tran 10p 20.5n

* Fit each window's time constant
* The input steps by 100 mV differential 0.4 ns into each path's 1.25 ns window, and the hold
* capacitor's error to the input pin is read 0.2 and 0.6 ns after the step. The time constant
* includes the 50 Ohm source.
let vin = v(INP) - v(INN)
let hold0 = v(xdut.xpath0.cp) - v(xdut.xpath0.cn)
let hold1 = v(xdut.xpath1.cp) - v(xdut.xpath1.cn)
let hold2 = v(xdut.xpath2.cp) - v(xdut.xpath2.cn)
let hold3 = v(xdut.xpath3.cp) - v(xdut.xpath3.cn)
let hold4 = v(xdut.xpath4.cp) - v(xdut.xpath4.cn)
let hold5 = v(xdut.xpath5.cp) - v(xdut.xpath5.cn)
let hold6 = v(xdut.xpath6.cp) - v(xdut.xpath6.cn)
let hold7 = v(xdut.xpath7.cp) - v(xdut.xpath7.cn)
let worst = 0
foreach path 0 1 2 3 4 5 6 7
  let t1 = $path*2.5e-9 + 0.6e-9
  let t2 = $path*2.5e-9 + 1.0e-9
  let hold = hold$path
  let vin_end = -1000
  meas tran vin_end find vin at=$&t2
  let hold_early = -1000
  meas tran hold_early find hold at=$&t1
  let hold_late = -1000
  meas tran hold_late find hold at=$&t2
  if vin_end < -999 | hold_early < -999 | hold_late < -999
    echo "error: no measure in the window of path $path"
    quit 1
  end
  let tau = 1e9*(t2 - t1)/ln((vin_end - hold_early)/(vin_end - hold_late))
  echo "track_tau_ns_path$path = $&tau"
  if tau > worst
    let worst = tau
  end
end
echo "track_tau_ns = $&worst"
.endc
.end
