Reset release sweep of the clock generator

* RSTN is pulsed low for 10 ns every 40 ns, and each release lands 0.25 ns later in the
* clock period than the one before, so ten releases cover a whole period.
* After each release the bench counts the tokens in the ring from the sampling phases.

.param period=2.5n step=0.25n gap=40n
vdd VDD 0 {vdd}
vckp ckps 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n {period})
vckn ckns 0 pulse({vdd} 0 0.5n 50p 50p 1.2n {period})
rckp ckps clkp 50
rckn ckns clkn 50
vrst rsts 0 pwl(0 0
+ 20n 0 20.05n {vdd} 70n {vdd} 70.05n 0 80.25n 0 80.3n {vdd}
+ 110n {vdd} 110.05n 0 120.5n 0 120.55n {vdd} 150n {vdd} 150.05n 0 160.75n 0 160.8n {vdd}
+ 190n {vdd} 190.05n 0 201n 0 201.05n {vdd} 230n {vdd} 230.05n 0 241.25n 0 241.3n {vdd}
+ 270n {vdd} 270.05n 0 281.5n 0 281.55n {vdd} 310n {vdd} 310.05n 0 321.75n 0 321.8n {vdd}
+ 350n {vdd} 350.05n 0 362n 0 362.05n {vdd} 390n {vdd} 390.05n 0 402.25n 0 402.3n {vdd} 430n {vdd})
rrst rsts rstn 100

xclk clkp clkn rstn p0 p1 p2 p3 p4 p5 p6 p7 p0b p1b p2b p3b p4b p5b p6b p7b
+ t0 t1 t2 t3 t4 t5 t6 t7 t0b t1b t2b t3b t4b t5b t6b t7b
+ en0 en1 en2 en3 en4 en5 en6 en7 en0b en1b en2b en3b en4b en5b en6b en7b
+ cka ckab ckb ckbb ckl VDD 0 clock_gen

* next-stage gate loads: sampler switches, stage-3 switches, buffer enables, row latches
xlp0 p0 p0b t0 t0b en0 en0b VDD 0 phase_load
xlp1 p1 p1b t1 t1b en1 en1b VDD 0 phase_load
xlp2 p2 p2b t2 t2b en2 en2b VDD 0 phase_load
xlp3 p3 p3b t3 t3b en3 en3b VDD 0 phase_load
xlp4 p4 p4b t4 t4b en4 en4b VDD 0 phase_load
xlp5 p5 p5b t5 t5b en5 en5b VDD 0 phase_load
xlp6 p6 p6b t6 t6b en6 en6b VDD 0 phase_load
xlp7 p7 p7b t7 t7b en7 en7b VDD 0 phase_load
xlca cka ckab VDD 0 latch_clock_load
xlcb ckb ckbb VDD 0 latch_clock_load

.subckt phase_load p pb t tb en enb VDD VSS
xsn vm p vm VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsp vm pb vm VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtn vm t vm VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp vm tb vm VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xen VSS en VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xep VDD enb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vm vm VSS 0.65
.ends phase_load

.subckt latch_clock_load ck ckb VDD VSS
xn VSS ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp VDD ckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends latch_clock_load

.control
set num_threads=1
save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(VDD)
tran 50p 430n
let tokens = (v(p0)+v(p1)+v(p2)+v(p3)+v(p4)+v(p5)+v(p6)+v(p7))/v(VDD)

* Tokens in the ring from 8 to 28 ns after each of the nine swept releases: the sum of
* the phases, high about 1.33 ns in every 2.5 ns period for a single token
let worst = 0
let window = 20e-9
let release = 80.25e-9
let n = 0
while n < 9
  let from = release + 8e-9 + 40e-9*n + 0.25e-9*n
  let to = from + window
  meas tran level integ tokens from=$&from to=$&to
  let count = level/(window*0.53)
  echo "release $&n: $&count tokens"
  let error = abs(count - 1)
  if error > worst
    let worst = error
  end
  let n = n + 1
end
echo "token_error = $&worst"
.endc
.end
