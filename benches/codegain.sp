Code gain bench: code 16 then code 1, 96.875 MHz

.include circuit/storage_array.spice
.include circuit/delayline.spice
.include circuit/pointer_logic.spice

* tone throughout, 100 mV peak differential
.param fin=96.875e6 ton=20n
vsp vsp 0 sin(0.9 0.05 {fin} {ton})
vsn vsn 0 sin(0.9 -0.05 {fin} {ton})

* DELAY = 15 until 450 ns, then 0, midway between CKL edges
vd0 d0 0 pwl(0 {vdd} 450n {vdd} 450.1n 0)
vd1 d1 0 pwl(0 {vdd} 450n {vdd} 450.1n 0)
vd2 d2 0 pwl(0 {vdd} 450n {vdd} 450.1n 0)
vd3 d3 0 pwl(0 {vdd} 450n {vdd} 450.1n 0)

.include benches/harness.sp

.control
set num_threads=1
save v(outp) v(outn) v(ckl)
tran 40p 545n
set wr_singlescale
set wr_vecnames
wrdata codegain.txt v(outp) v(outn) v(ckl)
.endc
.end
