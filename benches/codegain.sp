Code gain bench: code 16 then code 1, 96.875 MHz

.include circuit/storage_array.spice
.include circuit/delayline.spice
.include circuit/pointer_logic.spice

* tone from 90 ns, after the first rows are written, so that the output stays quiet
* until 320 ns later; 100 mV peak differential, rising over its first cycle
.param fin=96.875e6 ton=90n
bsp vsp 0 v=0.9+0.05*min(max((time-ton)*fin,0),1)*sin(2*pi*fin*(time-ton))
bsn vsn 0 v=0.9-0.05*min(max((time-ton)*fin,0),1)*sin(2*pi*fin*(time-ton))

* DELAY = 15 until 468 ns, then 0, midway between CKL edges
vd0 d0 0 pwl(0 {vdd} 468n {vdd} 468.1n 0)
vd1 d1 0 pwl(0 {vdd} 468n {vdd} 468.1n 0)
vd2 d2 0 pwl(0 {vdd} 468n {vdd} 468.1n 0)
vd3 d3 0 pwl(0 {vdd} 468n {vdd} 468.1n 0)

.include benches/harness.sp

.control
set num_threads=1
save v(outp) v(outn) v(ckl)
tran 40p 562n
set wr_singlescale
set wr_vecnames
wrdata codegain.txt v(outp) v(outn) v(ckl)
.endc
.end
