Design notes
============

Each entry is a design failure met while building the first cut, with its cause and the
fix. Figures name the run that made them. All runs here are schematic simulations.

Clock, sampler and storage
--------------------------

Switches that never closed
   The first sampler, write and stage-3 switches and the row latch switches were written
   with their terminals in drain, source, gate order, so each gate sat on a signal node. A
   block run of one path (sampler, buffer, 16 cells) at tt showed the hold capacitor
   reaching 39 mV instead of 0.7 V. The terminals are now in the kit's d g s b order.

Buffer enables stuck low
   The SR latches of the buffer enables used internal nodes named en0 to en7, which SPICE
   reads as the same nets as the ports EN0 to EN7, so each latch output was shorted to its
   driver's output. A clock generator run at tt showed no EN edge at all. The internal
   nodes are now sr0 to sr7 and srb0 to srb7.

Break-before-make gap too long
   Two long-channel inverters delayed the rising edge of each stage-3 window by 0.42 ns at
   tt, a sixth of the slot. Two minimum inverters give 70 ps at tt and ss_cold (clock
   generator run at all three corners).

Stage-2 settling at ss_cold
   With one unit inverter as the buffer and a 1.5 um write switch, the stage-2 time
   constant was 2.2 ns at ss_cold, so 3.6 % of the old sample stayed in a cell after
   7.5 ns and came back as an echo 320 ns later. The buffer is now two units in parallel
   (104 uA at tt) and the write switch 3 um, for a time constant of 1.2 ns and a residue of
   0.05 % at ss_cold (block run of one path). The trim DAC LSB doubled to 1.6 uA with the
   buffer's lower output resistance.

Slow trim reference
   The first trim DAC mirrored a 1 uA diode at L = 4 um, which put about 25 pF of gate on
   NBT. NBT reached only 0.17 V of 0.74 V in 1.2 us. The DAC now uses L = 1 um fingers of
   1.6 uA from a 16 uA reference of ten fingers, about 4 pF in all.

Whole-circuit simulation rate
   The first whole-circuit run at tt took more than 6 CPU seconds per simulated nanosecond.
   XSPICE lowers the transient tolerance trtol to 1 when a digital device is present, and
   the sparse solver spent as long factoring as the devices took to load. KLU and device
   bypass bring it to about 3 s/ns. Restoring trtol to 7 halved it again, but then ngspice
   rejects time steps after the Icarus bridge has advanced, and the run stops with a time
   reversal error in the bridge, so trtol stays at 1.

Supply lost in long port lists
   The first row driver (166 ports), storage array (162) and sampler bank (109) ran with
   their VDD port unconnected, so every row line sat near 0.1 V and no read inverter or load
   worked. ngspice replaced the node name vdd with the vdd parameter that signoff defines
   whenever it stood after the 99th node of a line, and made it a new floating node. A
   standalone deck with 99 nodes before vdd showed the same. The row driver is now one group
   of 32 latches, used twice, the storage array is the 16 cells of one path, used eight
   times, and the sampler bank takes VDD and VSS first.

Output amplifier driven out of its operating point at reset release
   The operating point left the group A row latches, which are dynamic, with arbitrary
   states, so read inverters pulled the read buses and the sum nodes to 0.13 V. When the
   right rows took over after reset, the sum nodes stepped by 0.5 V through the 1 pF coupling
   capacitors, and the amplifier recovered with its 100 ns gate time constant. The first
   whole-circuit run at tt gave a gain of -26 dB. Both row latch clocks are now held high
   while the retimed reset is active, so every latch takes the all-zero ROW of the logic in
   reset and the sum nodes sit at Vm when RSTN rises.

Time reversal in the Icarus bridge
   With the row latches working, the first whole-circuit runs stopped with "time reversal in
   Icarus Shim VPI" about 1 ns after each CKL edge, when ngspice rejected a time step after
   the logic had advanced. The bridge accepts a step back of up to one tick of the Verilog
   precision, which was 1 ps. The pointer logic now has a 100 ps precision, well inside its
   5 ns output budget.

Code changes read too early
   The first delay bench changed the code at 422 and 527 ns and took its code-8 window at
   445 ns, but a new code is taken at the next CKL edge and reaches the output about 18 ns
   later, so the window held old-code samples and the sine fit failed. The changes now fall
   midway between CKL edges, at 428 and 508 ns, with windows from 455 and 535 ns. The code
   gain bench got the same correction.

Trim bench too long for CI
   The first trim bench ran its five segments in three steps (offsets and untrimmed tone,
   then the first codes, then the trimmed tones), which put about 1.3 us of whole-circuit
   simulation in sequence for each mismatch sample, over an hour of CI. The step is now
   fitted to a run with a known pattern of ±16 codes that runs beside the untrimmed runs, so
   each sample needs two steps.

Trim step three times too large
   The first trim bench at tt fitted a step of 2.1 to 2.5 mV per code at the output, about
   1.5 mV referred to the input, three times the 0.5 mV of the specification, and its step
   check stopped the procedure. The write bus of a path has about 900 Ω at tt, not the
   300 Ω first estimated. The LSB is now 0.53 uA (NBT reference of 16 uA into 30 fingers).
   The same run showed that a tone moves a path's mean by up to 0.7 mV, more than the first
   draw check allowed, so that check now takes a quarter of the rms offset or 1 mV.

Out of memory in CI
   Each whole-circuit ngspice process holds about 1.8 GB. The first CI run with the trim
   bench at three simulations a sample reached 13 processes at once, and the kernel killed
   one trim segment for want of memory. Each sample now runs at most two segments at once,
   and CI runs signoff with seven runs at a time, for at most eleven processes in 24 GB.

Trim short of -50 dBc (open)
   The trim bench at tt (three samples) took the Fs/8 spur from -24.2, -28.7 and -24.0 dBc
   to -41.8, -37.9 and -39.7 dBc, short of the -50 dBc of the specification. The fitted
   steps were 0.66 to 0.92 mV per code at the output. The residue is not yet split between
   the step fitted at ±16 codes, the binary weights of the DAC and the per-cell read
   offsets, which also hold the SNDR of the trimmed tone to 21 to 25 dB under mismatch. The
   row stays in signoff/pending. In sample 1 the measured residues reached 3.1 mV against
   0.36 mV predicted, and path 7, at code 0, moved by 3.4 mV, so the trim of one path
   appears to disturb the others, for example through the shared NBT line. In the same runs, samples 2 and 3 stopped at the draw
   check between segments 4 and 5, whose 21.875 and 46.875 MHz tones moved the path means
   apart by 3.1 and 4.0 mV. Only segments 1 and 3 are compared now; the figures of samples
   2 and 3 in the README were computed from their finished segments with the bench's own
   functions.

Front end and bias
------------------


Offset of the common-mode loop
   The replica output sat 10 to 15 mV below Vm at ss_cold. The OTA pull-up mirror ran with
   only 0.3 V across it (VDD less VG) and lost 10 % of its current against its diode. Long
   lvt devices (W=16 L=2) and a wider input pair bring it to -5.4 mV.

Slow VG at start-up
   The reset switches hang 4 pF of coupling capacitors on VG, and the OTA could charge them
   at 16 µA only. VG was at 0.88 V when RSTN rose, and the gates then crept up through
   100 kΩ, so the outputs settled 1040 ns after the supply ramp. A skewed inverter on the replica
   output now turns on a PMOS pull-up on VG (110 to 230 µA) while that output is more than
   about 60 mV below Vm. It is off in operation.

Replica output pumped up during the ramp
   The replica sink was first driven from NBF, which comes up 40 to 75 ns after the supply.
   Until then the replica output floated and was pushed to 0.8 to 1.1 V through the gate
   capacitance of the input pair, and the OTA held VG down. The replica sink now mirrors
   IREF, which is up with the supply.

Weak reset switch at low VG
   The PMOS switch of the input buffer has only VG as its gate drive while RSTN is low. At
   W=2 the gates lagged VG by 0.7 V at 60 ns. It is now W=8, under 10 kΩ once VG passes
   0.8 V.

Slow PMOS reference
   With W=1 L=2 PMOS fingers the 46 fingers on the reference node slowed NBF and the OTA
   tail at start-up. Fingers of W=0.5 L=2 halve that gate area and still keep NBT within
   6 % of 1 µA. Fingers of W=0.5 L=1 were faster but gave 14 % more NBT current at
   ff_hot.

Amplifier current from its replica
   The VGO diode sits at 0.83 V while the amplifier drains sit at 1.5 V, and DIBL at
   L=0.15 gives the amplifier 1.4 times the current of its fingers' diode. The diode is fed
   16 µA for 48 fingers, which gives 1.10 mA at tt.

Output amplifier swing
   The amplifier's quiescent drop is only 1.1 mA × 270 Ω = 0.3 V, so a swing of ±0.3 V a
   side nearly cuts it off and gives HD3 of -37 to -39 dBc. HD3 stays below -50 dBc up to
   about ±0.14 V a side at every corner, which covers the nominal ±0.10 to ±0.12 V. This is
   left as it is in the first cut, and the hd3 row of the whole circuit judges it.

Front-end results
-----------------

All figures are from the schematic, before the trim reference moved to 16 µA. cmloop and startup were run with
``signoff sim signoff/delayline.toml BENCH --corner CORNER``. benches/frontend.sp is a check
of its own and is not declared in the configuration. It was run with ngspice behind the
model header that ``signoff sim`` writes for the same corner.

====================================  =========  =========  =========  ========
Figure                                tt         ss_cold    ff_hot     Run
====================================  =========  =========  =========  ========
Phase margin                          88.6°      88.6°      90.5°      cmloop
Unity-gain frequency                  7.4 MHz    7.6 MHz    7.2 MHz    cmloop
Phase margin with RSTN low            86.9°      87.9°      86.4°      cmloop
Loop gain at DC                       39.1 dB    35.0 dB    39.8 dB    cmloop
VG                                    1.296 V    1.397 V    1.175 V    cmloop
VDD less VG                           0.504 V    0.303 V    0.725 V    cmloop
Replica output less Vm                -1.6 mV    -5.4 mV    2.2 mV     cmloop
Bias block supply current             133 µA     99 µA      168 µA     cmloop
NBT current                           1.02 µA    0.98 µA    1.06 µA    cmloop
Settling after the supply ramp        279 ns     313 ns     264 ns     startup
Buffer output at DC                   0.649 V    0.649 V    0.652 V    frontend
Follower current                      0.80 mA    0.76 mA    0.83 mA    frontend
Buffer gain from the source           0.918      0.934      0.888      frontend
Buffer high-pass corner               781 kHz    651 kHz    966 kHz    frontend
Track time constant, 500 fF           0.165 ns   0.214 ns   0.137 ns   frontend
Buffer HD3, 100 mV peak differential  -89 dBc    -92 dBc    -89 dBc    frontend
Amplifier current                     1.10 mA    0.97 mA    1.24 mA    frontend
Amplifier output at DC                1.50 V     1.41 V     1.60 V     frontend
Amplifier gain, INP to OUTP           2.44       2.73       2.28       frontend
Amplifier -3 dB, 1 pF load            675 MHz    544 MHz    866 MHz    frontend
Amplifier -3 dB with 700 Ω source     501 MHz    418 MHz    613 MHz    frontend
Amplifier output, 45 mV in per side   ±108 mV    ±121 mV    ±101 mV    frontend
Amplifier HD3, 45 mV in per side      -54.9 dBc  -52.7 dBc  -56.0 dBc  frontend
Amplifier HD3, 62 mV in per side      -49.4 dBc  -47.3 dBc  -50.6 dBc  frontend
Amplifier output, 124 mV in per side  ±289 mV    ±321 mV    ±272 mV    frontend
Amplifier HD3, 124 mV in per side     -38.2 dBc  -36.8 dBc  -39.4 dBc  frontend
====================================  =========  =========  =========  ========

The bias supply current leaves out the 10 µA that the host sinks through IREF. The 700 Ω
source in the frontend check stands for the stage-3 switch, with 150 fF on the sum node.
