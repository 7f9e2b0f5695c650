Common-mode bias loop stability

* Supply the blocks and release reset
vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF dc 10u
vrst rstdrv 0 {vdd}
rrst rstdrv RSTN 100 $ driver output resistance

* Bias the blocks, reading the bias supply current through a 0 V source
vbiasamp VDD biasvdd dc 0
xbias biasvdd VSS IREF VG NBF VGO NBT VCAS bias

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

* Break the loop at the replica follower gate
* The bench opens the replica gate resistor for AC only, so the operating point keeps the loop
* closed. The 1 F capacitor then forces the test signal onto the gate side of the break.
cinj xbias.vgr inj 1
vinj inj 0 dc 0 ac 1

.control
set num_threads=1

* Find the operating point
op
let vg_v = v(vg)
let vg_margin_v = v(vdd) - v(vg)
let vm_v = v(xbias.vm)
let offset_mv = 1000*(v(xbias.fb) - v(xbias.vm))
let bias_ua = 1e6*i(vbiasamp)
let nbt_ua = 1e6*@m.xbias.xnbt.msky130_fd_pr__nfet_01v8[id]
if abs(offset_mv) > 50
  echo "error: the operating point has the replica $&offset_mv mV away from Vm"
  quit 1
end
echo "vg_v = $&vg_v"
echo "vg_margin_v = $&vg_margin_v"
echo "vm_v = $&vm_v"
echo "replica_offset_mv = $&offset_mv"
echo "bias_current_ua = $&bias_ua"
echo "nbt_current_ua = $&nbt_ua"

* Measure the loop gain
* Pass 0 checks the margin measurement on a loop of 1000 with poles at 10 kHz and 20 MHz,
* which crosses unity at 9.102 MHz with 65.59 degrees. Pass 1 is the loop in operation and
* pass 2 the loop while RSTN is low.
alter @r.xbias.xrg.rbody[ac]=1e12
foreach pass 0 1 2
  if $pass = 2
    alter vrst dc=0
  end
  ac dec 50 100 10g
  if $pass = 0
    let jw = j(2*pi*frequency)
    let loop = 1000/((1 + jw/(2*pi*10k))*(1 + jw/(2*pi*20meg)))
  end
  if $pass > 0
    let loop = -v(vg)/v(xbias.vgr)
  end
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  let ugf = -1
  meas ac ugf when mag=0 cross=last
  if ugf < 0
    echo "error: no unity-gain crossing in pass $pass"
    quit 1
  end
  let phase_ugf = -1000
  meas ac phase_ugf find phase at=ugf
  if phase_ugf < -999
    echo "error: no phase at the unity-gain frequency in pass $pass"
    quit 1
  end
  let margin = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  if $pass = 0
    if abs(margin - 65.59) > 0.1 | abs(ugf_mhz - 9.102) > 0.01
      echo "error: the margin measurement gives $&margin deg at $&ugf_mhz MHz on the test loop"
      quit 1
    end
  end
  if $pass = 1
    let dc_gain_db = mag[0]
    echo "loop_dc_gain_db = $&dc_gain_db"
    echo "phase_margin_deg = $&margin"
    echo "unity_gain_mhz = $&ugf_mhz"
  end
  if $pass = 2
    echo "phase_margin_reset_deg = $&margin"
    echo "unity_gain_reset_mhz = $&ugf_mhz"
  end
end

.endc
.end
