Smoke bench: code 2, 46.875 MHz

.include circuit/storage_array.spice
.include circuit/delayline.spice
.include circuit/pointer_logic.spice

* tone from 20 ns, 100 mV peak differential
* It rises over its first cycle, which cancels the first-order transient of the couplings.
.param fin=46.875e6 ton=20n
bsp vsp 0 v=0.9+0.05*min(max((time-ton)*fin,0),1)*sin(2*pi*fin*(time-ton))
bsn vsn 0 v=0.9-0.05*min(max((time-ton)*fin,0),1)*sin(2*pi*fin*(time-ton))

* code 2
vd0 d0 0 {vdd}
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0

.include benches/harness.sp

.control
set num_threads=1
save v(outp) v(outn) v(ckl) v(vdd) i(vdd) v(iref) v(xdut.nbt) v(xdut.vcas)
tran 50p 172n

set wr_singlescale
set wr_vecnames
wrdata smoke.txt v(outp) v(outn) v(ckl) v(vdd) i(vdd) v(iref) v(xdut.nbt) v(xdut.vcas)
.endc
.end
