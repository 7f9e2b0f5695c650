Input buffer and output amplifier with their loads

* Supply the blocks and release reset
vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF dc 10u
vrst rstdrv 0 {vdd}
rrst rstdrv RSTN 100 $ driver output resistance

* Bias the blocks
xbias VDD VSS IREF VG NBF VGO NBT VCAS bias

* Drive the input buffer from 50 Ohm per side into sampler loads
vinp srcp 0 dc 0 ac 0.5 sin(0 50m 46.875meg)
vinn srcn 0 dc 0 ac -0.5 sin(0 -50m 46.875meg)
rsp srcp inp 50 $ source impedance
rsn srcn inn 50 $ source impedance
xib inp inn bufp bufn VG NBF RSTN VDD VSS input_buffer
xlp bufp VDD VSS sampler_load
xln bufn VDD VSS sampler_load

* Drive the output amplifier through the stage-3 switch resistance into 1 pF loads
vsump sumsp 0 dc 0.65 ac 0.5 sin(0.65 45m 46.875meg)
vsumn sumsn 0 dc 0.65 ac -0.5 sin(0.65 -45m 46.875meg)
xrsp sumsp sump VSS sky130_fd_pr__res_high_po W=1.41 L=1.8 $ 700 Ohm
xrsn sumsn sumn VSS sky130_fd_pr__res_high_po W=1.41 L=1.8 $ 700 Ohm
csp sump VSS 150f $ estimated sum node load, switch junctions and wiring
csn sumn VSS 150f $ estimated sum node load, switch junctions and wiring
xoa sump sumn outp outn VGO RSTN VDD VSS output_amp
xclp outp VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
xcln outn VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* Turn device bypass off
* With bypass=1 from the configuration, the buffer's HD3 reads -64 dBc instead of -89 dBc at tt.
.option bypass=0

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

.control
set num_threads=1

* Find the operating point
op
let buffer_ma = 1000*@m.xib.xkp.msky130_fd_pr__nfet_01v8[id]
let amp_ma = 1000*@m.xoa.xap.msky130_fd_pr__nfet_01v8[id]
let buffer_out_v = v(bufp)
let amp_out_v = v(outp)
let amp_power_mw = amp_ma*v(VDD)
echo "buffer_current_ma = $&buffer_ma"
echo "amp_current_ma = $&amp_ma"
echo "amp_power_mw = $&amp_power_mw"
echo "buffer_out_v = $&buffer_out_v"
echo "amp_out_v = $&amp_out_v"

* Measure gains and bandwidths
ac dec 50 10k 10g
let buffer = v(bufp) - v(bufn)
let hold = v(xlp.hold) - v(xln.hold)
let amp = (v(outp) - v(outn))/(v(sump) - v(sumn))
let chain = v(outp) - v(outn)
let buffer_db = db(buffer)
let hold_db = db(hold)
let amp_db = db(amp)
let chain_db = db(chain)
let amp_phase = 180/pi*cph(amp)
let ref_db = -1000
meas ac ref_db find buffer_db at=46.875meg
let ref_hold_db = -1000
meas ac ref_hold_db find hold_db at=10meg
let ref_amp_db = -1000
meas ac ref_amp_db find amp_db at=46.875meg
let ref_chain_db = -1000
meas ac ref_chain_db find chain_db at=46.875meg
let ref_amp_phase = -1000
meas ac ref_amp_phase find amp_phase at=46.875meg
if ref_db < -999 | ref_hold_db < -999 | ref_amp_db < -999 | ref_chain_db < -999 | ref_amp_phase < -999
  echo "error: no mid-band reference"
  quit 1
end
let buffer_3db = ref_db - 3
let hold_3db = ref_hold_db - 3
let amp_3db = ref_amp_db - 3
let buffer_f3 = -1
meas ac buffer_f3 when buffer_db=buffer_3db fall=last
let hold_f3 = -1
meas ac hold_f3 when hold_db=hold_3db fall=last
let amp_f3 = -1
meas ac amp_f3 when amp_db=amp_3db fall=last
let chain_3db = ref_chain_db - 3
let chain_f3 = -1
meas ac chain_f3 when chain_db=chain_3db fall=last
let buffer_low = -1
meas ac buffer_low when buffer_db=buffer_3db rise=1
if buffer_f3 < 0 | hold_f3 < 0 | amp_f3 < 0 | chain_f3 < 0 | buffer_low < 0
  echo "error: a -3 dB point is missing"
  quit 1
end
let buffer_gain = 10^(ref_db/20)
let amp_gain = 10^(ref_amp_db/20)
let buffer_bw_mhz = buffer_f3/1e6
let buffer_highpass_khz = buffer_low/1e3
let track_tau_ns = 1e9/(2*pi*hold_f3)
let amp_pole_mhz = amp_f3/1e6
let chain_gain = 10^(ref_chain_db/20)
let chain_bw_mhz = chain_f3/1e6
echo "buffer_gain = $&buffer_gain"
echo "buffer_bw_mhz = $&buffer_bw_mhz"
echo "buffer_highpass_khz = $&buffer_highpass_khz"
echo "track_tau_ns = $&track_tau_ns"
echo "amp_gain = $&amp_gain"
echo "amp_phase_deg = $&ref_amp_phase"
echo "amp_pole_mhz = $&amp_pole_mhz"
echo "amp_source_gain = $&chain_gain"
echo "amp_source_bw_mhz = $&chain_bw_mhz"

* Keep the amplifier thresholds for the saturation check
save all @m.xoa.xap.msky130_fd_pr__nfet_01v8[vth] @m.xoa.xan.msky130_fd_pr__nfet_01v8[vth]

* Measure the third harmonic at 46.875 MHz over three periods after 300 ns of settling
* Pass 0 checks the harmonic fit on a 100 mV tone with HD3 of exactly -40 dBc. Passes 1 and 2 are
* the buffer and the amplifier at nominal level, passes 3 and 4 the amplifier at about 0.15 V
* and 0.3 V peak per side.
foreach pass 0 1 2 3 4
  if $pass = 3
    alter @vsump[sin] = [ 0.65 0.062 46.875meg ]
    alter @vsumn[sin] = [ 0.65 -0.062 46.875meg ]
  end
  if $pass = 4
    alter @vsump[sin] = [ 0.65 0.124 46.875meg ]
    alter @vsumn[sin] = [ 0.65 -0.124 46.875meg ]
  end
  tran 10p 364n 300n
  linearize
  let last = length(time) - 2
  let phase = 2*pi*46.875meg*time[0,last]
  if $pass = 0
    let signal = 0.1*sin(phase) + 0.001*sin(3*phase + 0.5)
  end
  if $pass = 1
    let signal = v(bufp)[0,last] - v(bufn)[0,last]
  end
  if $pass > 1
    let signal = v(outp)[0,last] - v(outn)[0,last]
  end
  let first = sqrt(mean(signal*cos(phase))^2 + mean(signal*sin(phase))^2)
  let third = sqrt(mean(signal*cos(3*phase))^2 + mean(signal*sin(3*phase))^2)
  let hd3 = 20*log10(third/first)
  let peak_mv = 2000*first
  if $pass = 0
    if abs(hd3 + 40) > 0.01 | abs(peak_mv - 100) > 0.01
      echo "error: the harmonic fit gives $&peak_mv mV and $&hd3 dBc on a 100 mV tone with -40 dBc"
      quit 1
    end
  end
  if $pass = 1
    echo "buffer_out_peak_mv = $&peak_mv"
    echo "buffer_hd3_dbc = $&hd3"
  end
  if $pass = 2
    echo "amp_out_peak_mv = $&peak_mv"
    echo "amp_hd3_dbc = $&hd3"
  end
  if $pass = 3
    echo "amp_mid_out_peak_mv = $&peak_mv"
    echo "amp_mid_hd3_dbc = $&hd3"
  end
  if $pass = 4
    echo "amp_large_out_peak_mv = $&peak_mv"
    echo "amp_large_hd3_dbc = $&hd3"

    * Check saturation at the peaks, drain less gate overdrive
    let margin_p = v(outp) - v(xoa.gp) + @m.xoa.xap.msky130_fd_pr__nfet_01v8[vth]
    let margin_n = v(outn) - v(xoa.gn) + @m.xoa.xan.msky130_fd_pr__nfet_01v8[vth]
    let amp_saturation_margin_v = min(minimum(margin_p), minimum(margin_n))
    echo "amp_saturation_margin_v = $&amp_saturation_margin_v"
  end
end

.endc
.end
