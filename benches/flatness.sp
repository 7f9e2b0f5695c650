Flatness bench: code 1, 21.875 then 146.875 MHz

.include circuit/storage_array.spice
.include circuit/delayline.spice
.include circuit/pointer_logic.spice

* generator switches tone after three whole cycles of the first, 100 mV peak differential
* Each tone rises over its first cycle, which cancels the first-order transient of the
* couplings. The first stops at the end of a cycle, and what it leaves is near DC.
.param f1=21.875e6 f2=146.875e6 ton=20n tswitch={ton+3/f1}
bsp vsp 0 v = 0.9 + 0.05 * (time < tswitch ? min(max((time-ton)*f1,0),1)*sin(2*pi*f1*(time-ton)) : min((time-tswitch)*f2,1)*sin(2*pi*f2*(time-tswitch)))
bsn vsn 0 v = 0.9 - 0.05 * (time < tswitch ? min(max((time-ton)*f1,0),1)*sin(2*pi*f1*(time-ton)) : min((time-tswitch)*f2,1)*sin(2*pi*f2*(time-tswitch)))

* code 1
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0

.include benches/harness.sp

.control
set num_threads=1
save v(outp) v(outn) v(ckl)
tran 40p 268n
set wr_singlescale
set wr_vecnames
wrdata flatness.txt v(outp) v(outn) v(ckl)
.endc
.end
