Bias start-up from a supply ramp

* Ramp the supply and the host reference, then release reset
vsup sup 0 pwl(0 0 10n {vdd})
rsup sup VDD 1 $ supply source resistance
vss VSS 0 0
iref VDD IREF pwl(0 0 10n 10u)
vrst rstdrv 0 pwl(0 0 110n 0 110.1n {vdd})
rrst rstdrv RSTN 100 $ driver output resistance

* Bias the blocks
xbias VDD VSS IREF VG NBF VGO NBT VCAS bias

* Drive the input buffer from 50 Ohm per side into sampler loads
xib inp inn bufp bufn VG NBF RSTN VDD VSS input_buffer
rsp inp 0 50 $ source impedance
rsn inn 0 50 $ source impedance
xlp bufp VDD VSS sampler_load
xln bufn VDD VSS sampler_load

* Feed the output amplifier from sum nodes at Vm into 1 pF loads
xoa sump sumn outp outn VGO RSTN VDD VSS output_amp
xdp sump VDD VSS sum_driver
xdn sumn VDD VSS sum_driver
xclp outp VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
xcln outn VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* Hang the gates of the eight paths' trim DAC mirrors on NBT and their cascodes on VCAS
xtl NBT VSS trim_load
xcl VCAS VSS cascode_load

.subckt trim_load nbt VSS
xd0 VSS nbt VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1 VSS nbt VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 VSS nbt VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 VSS nbt VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd4 VSS nbt VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 m=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xd5 VSS nbt VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 m=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
cw nbt VSS 200f $ estimated wire load across the bank
.ends trim_load

.subckt cascode_load vcas VSS
xc0 VSS vcas VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 m=8 ad=0.145 as=0.145 pd=2 ps=2
xc1 VSS vcas VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2 VSS vcas VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3 VSS vcas VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc4 VSS vcas VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc5 VSS vcas VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 m=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw vcas VSS 200f $ estimated wire load across the bank
.ends cascode_load

* Model one tracking sampler and seven idle ones
.subckt sampler_load in VDD VSS
xtn in VDD hold VSS sky130_fd_pr__nfet_01v8_lvt W=5.5 L=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xtp in VSS hold VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch hold VSS sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5
xin in VSS idle VSS sky130_fd_pr__nfet_01v8_lvt W=5.5 L=0.15 m=7 ad=1.595 as=1.595 pd=11.58 ps=11.58
xip in VDD idle VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci idle VSS sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 m=7
cw in VSS 100f $ estimated wire load
.ends sampler_load

* Model a read stage at Vm behind a stage-3 switch
.subckt sum_driver out VDD VSS
xn vm vm VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp vm vm VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr vm out VSS sky130_fd_pr__res_high_po W=1.41 L=1.8 $ 700 Ohm
cs out VSS 150f $ estimated sum node load, switch junctions and wiring
.ends sum_driver

.control
set num_threads=1
save v(VDD) v(VG) v(NBF) v(VGO) v(NBT) v(VCAS) v(bufp) v(bufn) v(outp) v(outn)
tran 0.2n 1.2u

* Find when the supply reaches 90 %
let supply_end = -1
meas tran supply_end find v(vdd) at=1.2u
let supply_90 = 0.9*supply_end
let t_supply = -1
meas tran t_supply when v(vdd)=supply_90 rise=1
if t_supply < 0
  echo "error: the supply never reached 90 %"
  quit 1
end

* Measure the final value and settling of each node
* Passes 0 and 1 measure two known waveforms in both orders. The slower one enters its 1 %
* band at 460.5 ns, which is then the answer. Pass 2 measures the bias and signal nodes.
let check_fast = 0.5*(1 - exp(-time/20n))
let check_slow = 1 - exp(-time/100n)
foreach pass 0 1 2
  if $pass = 0
    set nodes = ( check_fast check_slow )
  end
  if $pass = 1
    set nodes = ( check_slow check_fast )
  end
  if $pass = 2
    set nodes = ( vg nbf vgo nbt vcas bufp bufn outp outn )
  end
  let settle_end = 0
  foreach node $nodes
    let final = -1
    meas tran final avg $node from=1.18u to=1.2u
    if final < 0
      echo "error: no final value for $node"
      quit 1
    end
    let band = 0.01*abs(final)
    if band < 2m
      let band = 2m
    end
    let outside = abs($node - final) - band
    let last_entry = -1
    meas tran last_entry when outside=0 cross=last
    if last_entry < 0
      echo "error: no settling time for $node"
      quit 1
    end
    if last_entry > settle_end
      let settle_end = last_entry
    end
    if $pass = 2
      let node_ns = 1e9*last_entry
      echo "{$node}_final_v = $&final"
      echo "{$node}_settled_at_ns = $&node_ns"
    end
  end
  if $pass < 2
    if abs(settle_end - 460.5n) > 1n
      let check_ns = 1e9*settle_end
      echo "error: the settling measurement gives $&check_ns ns on the test waveforms"
      quit 1
    end
  end
end
let settle_ns = 1e9*(settle_end - t_supply)
echo "settle_ns = $&settle_ns"
.endc
.end
