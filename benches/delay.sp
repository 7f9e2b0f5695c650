Delay bench: code 1, then codes 8 and 16, 46.875 MHz

.include circuit/storage_array.spice
.include circuit/delayline.spice
.include circuit/pointer_logic.spice

* tone starts once the output is valid, so that its onset gives the whole cycles
* It rises over its first cycle, which cancels the first-order transient of the couplings.
.param fin=46.875e6 ton=80n
bsp vsp 0 v=0.9+0.05*min(max((time-ton)*fin,0),1)*sin(2*pi*fin*(time-ton))
bsn vsn 0 v=0.9-0.05*min(max((time-ton)*fin,0),1)*sin(2*pi*fin*(time-ton))

* DELAY = code - 1: 0 until 428 ns, 7 until 508 ns, then 15
* Each change falls midway between CKL edges and reaches the output 1.5 frames later.
vd0 d0 0 pwl(0 0 428n 0 428.1n {vdd})
vd1 d1 0 pwl(0 0 428n 0 428.1n {vdd})
vd2 d2 0 pwl(0 0 428n 0 428.1n {vdd})
vd3 d3 0 pwl(0 0 508n 0 508.1n {vdd})

.include benches/harness.sp

.control
set num_threads=1
save v(outp) v(outn) v(ckl)
tran 50p 615n
set wr_singlescale
set wr_vecnames
wrdata delay.txt v(outp) v(outn) v(ckl)
.endc
.end
