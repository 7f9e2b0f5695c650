Stage-2 settling bench: filled rows, a tone off the frame grid

.include circuit/storage_array.spice
.include circuit/delayline.spice
.include circuit/pointer_logic.spice

* 35.9375 MHz makes 11.5 cycles in the 320 ns between rewrites of a cell, so every cell
* holds the opposite of its next sample and any stage-2 residue shows as a path error.
* Each path's samples turn by about a quarter cycle a frame, so eight frames fit its phasor.
* The tone rises over its first cycle, which cancels the first-order transient of the couplings.
.param fin=35.9375e6 ton=20n
bsp vsp 0 v=0.9+0.05*min(max((time-ton)*fin,0),1)*sin(2*pi*fin*(time-ton))
bsn vsn 0 v=0.9-0.05*min(max((time-ton)*fin,0),1)*sin(2*pi*fin*(time-ton))

* code 1
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0

.include benches/harness.sp

.control
set num_threads=1
save v(outp) v(outn) v(ckl)
tran 50p 562n
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(outp) v(outn) v(ckl)
.endc
.end
