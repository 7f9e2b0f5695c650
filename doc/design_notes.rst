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
   bypass bring it to about 3.4 s/ns alone on the machine and 3.8 s/ns with seven other
   runs beside it. The kit's transistor model adds five internal nodes to every device
   (body resistor network and drain and source resistors), so the 3,200 fingers make about
   15,700 equations, and 70 % of the time goes into loading them. About a quarter of the
   time steps are rejected and retried.

Transient tolerance kept at 1
   XSPICE's transient tolerance (option xtrtol) was tried at 2, 3 and 7 against the
   default of 1, with tolerances set before the runs: 0.05 mV on a path offset, 0.5 dB on
   an SNDR or spur, 0.02 dB on a gain. Each pair ran the same deck at tt, a 200 ns smoke
   run and a 440 ns trim segment (mismatch sample 1, 21.875 MHz tone, zero codes), on the
   circuit of the first landing. xtrtol=7 ran 1.8 times faster but moved the path offsets of
   the trim segment by up to 0.53 mV, the smoke gain by 0.035 dB and its SNDR by 0.8 dB.
   xtrtol=2 and 3 moved the smoke SNDR by 0.76 and 0.99 dB and ran 1.2 and 1.5 times faster. None
   was adopted. Raising the clock edges from 50 to 100 ps or a longer largest step gained
   nothing, and the Gear method was slower.

   The same runs show the numerical floor of the whole-circuit figures. Changing only the
   largest step from 50 to 40 ps moved the smoke SNDR by 0.56 dB and held samples by up to
   1.9 mV, while the trim segment's path offsets moved by only 0.07 mV. Against a run with
   reltol=1e-4, the default settings read the smoke SNDR 0.66 dB low and its gain 0.035 dB
   high, with held samples up to 1.3 mV apart, which is a timing error of about 30 ps on the
   sampling edges. Device bypass accounts for part of it: without bypass the run was 37 %
   slower and came within 0.62 mV and 0.05 dB of the reference. Whole-circuit SNDR figures
   above about 40 dB therefore carry about ±0.7 dB, and path offsets about ±0.1 mV, from
   the simulator alone. Bypass stays on, because CI could not hold the slower rate.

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
   reset and the sum nodes sit at Vm when RSTN rises. (The write rows are now all ones in
   reset and the read rows still all zero; see "Crossing at ff, 1.7 V and 85 °C: cells
   that start at VDD".)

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
   simulation in sequence for each mismatch sample, over an hour of CI. The next one fitted
   the step to a separate run with ±16 codes beside the untrimmed runs, in three steps of
   440 ns. Now the shorted-input run moves to the ±16 codes after its zero-code window and
   compares two frames of each path with the same cells 16 frames earlier, which cancels the
   cell offsets without a 16-frame average. That run is 505 ns. The residue with the input
   shorted takes the first two frames of the 46.875 MHz run, against the same cells at zero
   codes, before its tone starts. Each sample now runs in two steps of two runs: the shorted
   and untrimmed runs, then the two trimmed tones. A clean-clone CI run of the first landing
   took 162 minutes with other work beside it.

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
   and CI runs signoff with seven runs at a time, for at most ten processes in 24 GB. With
   the steering trim DAC a process holds about 2.0 GB. Twelve at once (ten of CI and two
   more) left no memory free, and the kernel stopped one CI run, so nothing else may run
   beside CI. CI now runs five at a time, for at most eight simulations.

Trim short of -50 dBc, first attempt
   The first trim bench at tt (three samples) took the Fs/8 spur from -24.2, -28.7 and
   -24.0 dBc to -41.8, -37.9 and -39.7 dBc. Its DAC cut its sinks off, and in sample 1 path
   7, at code 0, moved by 3.4 mV when the other paths got their codes. The same bench with
   ramped tones and the calibration folded into the shorted run (a run of the first DAC
   at tt, sample 1) showed the eight paths' steps 15 % apart, 0.82 to 0.95 mV per code, so a
   common step left the paths with large codes far from zero. The old draw check stopped
   samples 2 and 3, whose abrupt 21.875 and 46.875 MHz tones moved the path means apart by
   3.1 and 4.0 mV.

Trim short of -50 dBc, second attempt (open)
   With the steering DAC and a step for each path, the CI run of commit
   c7e3e99 took the
   spur from -26.9, -23.9 and -27.8 dBc to -42.1, -43.2 and -49.1 dBc. The path steps were
   0.38 to 0.71 mV per code, up to 13 % apart within a sample. The residues predicted from
   each path's own step are 0.02 to 0.29 mV, but those read with the input shorted at the
   final codes reach 1.9 mV (sample 2, path 1, code +26), 0.46 to 0.90 mV rms. The tones
   move the path means by at most 1.3 mV, within the draw tolerance in every pair. The
   residue is larger than the steps and the draw explain, so the DAC's nonlinearity away from
   the calibration codes and the cross-path effect of the codes (0.17 LSB in the cross-path
   bench) are the next suspects. The CI run of commit 84ba89d, with the extracted bank,
   gave -42.9, -43.7 and -45.7 dBc from -24.0, -26.3 and -23.8 dBc, and shorted residues of
   up to 2.3, 3.6 and 1.9 mV against at most 0.4 mV predicted. Every path is calibrated at
   one sign (+16 on even paths, -16 on odd ones), and in sample 1 the three largest
   residues (+2.31, -2.23 and -1.52 mV, at codes +17, -28 and -19) belong to paths whose
   final code has the other sign, so a step for each sign is the next attempt. The row
   stays in signoff/pending.

Trim short of -50 dBc, third attempt (open)
   The bench now trims in two passes. After the first codes, a 145 ns run with the input
   shorted reads each path's residue from two frames, and each code is moved by its residue
   over the path's chord step between zero and that code. In sample 1 at tt (``signoff sim
   signoff/delayline.toml trim --corner tt``, schematic) the first pass already left at most
   0.39 mV and the second at most 0.52 mV with the input shorted, against 2.3 to 3.6 mV in
   the second attempt. The spur after trim was still -45.8 dBc (bin 32) from -27.0 dBc,
   because the 21.875 MHz tone moves the path means by up to 1.12 mV from their shorted
   values. A trim with the input shorted cannot remove that shift. Its cause (signal-dependent
   charge injection, or the cell gains acting on the tone) is not separated. Samples 2 and 3
   of that run started their first-pass runs from a false operating point (see below), and
   their figures are not the circuit's. With the extracted bank, the clean-clone CI run of
   commit 845e8b6 gives -50.8, -48.9 and -49.3 dBc after trim in samples 1 to 3, from -25.5,
   -23.9 and -20.1 dBc, with 0.42 to 0.63 mV rms left on the paths with the input shorted
   and the tone moving the path means by up to 2.2 mV, so two samples still miss by about
   1 dB. The clean-clone CI run of commit c5c85ba, with every multi-finger device's mismatch
   area and the cells set in reset, gives -54.1, -48.3 and -48.4 dBc from -27.4, -22.2 and
   -19.7 dBc, with 0.52 to 0.65 mV rms left with the input shorted and the tones moving the
   path means by up to 1.9 mV.

False operating point in the trim runs
   Two of the three first-pass runs of the trim bench at tt began with IREF at 11 mV, the
   clock lines near mid-rail, VGO at 1.65 V and the outputs near 70 mV, after the dynamic
   gmin stepping failed and the true gmin stepping ended in that state. The outputs were
   still 0.5 V low 135 ns into the run, so the residues read there were wrong by up to
   4.7 mV. The delay, flatness and settling runs at ss_cold of the CI run of commit 84ba89d,
   the ones that missed their rows with the extracted bank, started the same way. The same
   deck started from the true state with the operating point solved without device bypass
   (see "False operating point at the crossings"). A clean-clone CI run of commit 1e8daeb,
   whose harness held the clock generator's reset chain by .ic instead, still started the
   delay run at ff_hot and the first-pass run of trim sample 1 in the false state.

Path offsets are not DC offsets
   The model's offsets were meant to come from a DC bench of the same top level, which
   draws the same mismatch device by device (scripts/offset_bench.py): every path's buffer,
   one cell, its read inverter and the read bus load, 16 operating points for the 16 rows,
   referred to the output by an AC gain from read bus 0. Six threshold shifts printed by
   both decks agreed in every sample, and the ±16 calibration codes moved each path by the
   same amount within 1.9 mV of 13 to 15 mV, so the draws, the path numbering, the sign
   and the gain are right. The zero-code offsets are not: their correlation with the
   whole circuit's was −0.26 for sample 1 of an earlier trim run (schematic bank, shorted
   offsets) and 0.45, −0.03 and 0.23 for the three samples of the CI run of commit 72baa96
   (extracted bank, path means of the untrimmed tone), and the model spur from the block
   offsets missed the transistor spur by −0.3, −0.6, −0.4 and −6.2 dB. The path offsets of
   the running circuit therefore come mostly from what the operating points leave out:
   the samplers' charge injection, the buffers' switching and stage 3. That is inferred,
   not probed. The trim bench keeps computing ``model_error_db`` from its own shorted
   offsets, which checks the spur arithmetic only, and a model taken from block runs is
   listed in signoff/pending. The next attempt took the offsets from a transient block
   run of the bank with the same draws (see "Model from the bank block run").

Mismatch draws of one finger
   Seventeen multi-finger devices were written with m but no mult: the output amplifier's
   48 fingers a side, the input followers' 40 and their sinks' 80, and eleven bias mirrors
   with the NBT reference diode among them. The kit scales each draw by
   1/sqrt(l·w·mult), and m copies share one draw, so each of them drew the σ of a single
   finger. In a trim run on a seed outside the bench's, one sample's output sat at
   +157 mV differential and the fitted trim step was 0.650 mV per code against 0.874 in
   another. Every multi-finger device now carries mult equal to its m, and the trim bench
   prints each sample's output mean and fitted step.

Model from the bank block run
   The read-bus loads left the storage arrays for a block of their own (read_load), placed
   right after the bank in the top level. Beside segment 3 the trim bench runs a transient
   deck of the top level cut after that block, with the whole circuit's header and cells,
   so both decks draw the same mismatch for every device they share (doc/trim.rst, "Bank
   block run"). The model refers the written offsets through the read stage with their
   sign, adds each path's load offset and gives the pre-trim Fs/8 spur.

   Before the bench took it, the deck was run by hand on the three samples of the trim
   bench at tt (seeds 1 to 3, extracted bank, without signoff's ngspice start-up file, so
   with other draws than signoff's), beside segment 2 of the same headers:

   ======  ===========  ===========  ==========  ===============  ===========
   Sample  Transistors  Model        Difference  Without loads    Correlation
   ======  ===========  ===========  ==========  ===============  ===========
   1       -23.22 dBc   -22.87 dBc   +0.35 dB    -3.47 dB         0.998
   2       -23.58 dBc   -23.96 dBc   -0.38 dB    -5.61 dB         0.989
   3       -24.55 dBc   -25.28 dBc   -0.73 dB    -6.61 dB         0.968
   ======  ===========  ===========  ==========  ===============  ===========

   The correlation is that of the model's eight path offsets at the output with the
   whole circuit's path means under the tone. Without the read-bus loads the model misses
   by 3.5 to 6.6 dB, so the loads carry about half of each path's offset. The bank block
   run took 627 CPU s for its 475 ns (1.3 CPU s per simulated ns, against about 3.5 for
   the whole circuit), about as long as segment 3 beside it. Its written carrier was 78.7
   to 83.1 mV for the 100 mV peak input, and in sample 1 the tone moved the bank's path
   means from their shorted values by 0.04 to 0.33 mV at the write buses.

   In the clean-clone CI run of commit c5c85ba (signoff's draws, extracted bank, tt) the
   bench gave:

   ======  ===========  ===========  ==========  ===============  ===========
   Sample  Transistors  Model        Difference  Without loads    Correlation
   ======  ===========  ===========  ==========  ===============  ===========
   1       -27.38 dBc   -27.73 dBc   -0.36 dB    -4.06 dB         0.98
   2       -22.17 dBc   -22.41 dBc   -0.24 dB    -3.64 dB         0.98
   3       -19.69 dBc   -19.86 dBc   -0.17 dB    -7.24 dB         1.00
   ======  ===========  ===========  ==========  ===============  ===========

   Five device thresholds printed from both decks were equal in every sample, so
   model_agreement is met in all three samples from the block run. The bank run took
   676 to 712 s beside segment 3's 680 to 694 s. With every code at zero, the 21.875 MHz
   tone moved the bank's path means at the output by 0.33, 0.41 and 0.41 mV rms and the
   whole circuit's by 0.42, 0.48 and 0.37 mV rms in samples 1 to 3. The fitted trim steps
   were 0.777, 0.528 and 0.818 mV per code and the output means with the input shorted
   -11.43, -4.45 and +10.26 mV.

Stage-2 settling row met with the changed bench
   The settling bench now raises its tone over one cycle, runs 35.9375 MHz instead of
   48.4375 MHz and fits 64 samples instead of 128, which takes its run from 722 to 562 ns.
   Every cell still holds the opposite of its next sample. A timing skew between paths weighs
   about a quarter less at the lower frequency. With the first-cut circuit the row reads
   0.94 % at ss_cold against 1 % (``signoff sim signoff/delayline.toml settling --corner
   ss_cold``, schematic), where the first form of the bench gave 2.54 %. How much of the
   change comes from the ramp, which removes the coupling transients, from the frequency or
   from the shorter window is not separated, and the path differences below remain.

Paths that differ without mismatch (open)
   Without mismatch the code-1 window of the delay bench at tt holds its interleaving
   images at -44.8 and -42.1 dBc (bins 1 and 17) and an Fs/8 spur at -40.6 dBc, for an
   SNDR of 34.1 dB, with the eight path gains within ±1.1 % and offsets within ±1.4 mV at
   the output. Runs of the clock generator alone and probes of the whole circuit (with
   xtrtol=7, whose edge timing is uncertain by tens of ps) found three asymmetries in the
   clock generator: the sampling edges P0 to P7 fall up to 36 ps apart at ss_cold, because
   q1 and q5 each drive four enable gates and the tokens of P0, P2 and P4 also drive the
   CKA, CKB and CKL gates; the buffer enables give the paths write windows of 7.5 to 15 ns;
   and the set flip-flop of the ring makes T7 rise up to 52 ps late at ss_cold. The sampler
   bank itself matches within 3 ps. At the end of a slot the read bus still holds 3 to 7 %
   (tt) and 4 to 13 % (ss_cold) of the previous path's value, from sum-node charge pushed
   back when the stage-3 switch opens. Equal windows with dummy gates, and a ring of
   identical flip-flops, each evened the clock edges in the clock generator alone, but in
   the whole circuit the first moved the row edges of the pointer logic onto path 2's
   sampling edge and the second lost the reset state that holds the sum nodes at Vm, so
   neither is taken. The row lines also switch 0.12 to 0.19 ns before T3 and T7 fall. The
   stage2_settling row stays in signoff/pending.

Trim DAC
--------

The entries come from the crosspath bench, a block bench of the sampler bank with its bias,
the input buffer and the clock generator, run with ``signoff sim signoff/delayline.toml
crosspath --corner CORNER`` on the schematic.

Sinks that stopped
   The first DAC cut its binary sinks off between enables and for every bit at 0. Their
   drains fell to VSS and jumped back at every EN or code edge and kicked NBT, so one
   path's step depended on the other paths' codes (design review, rows 12, 21 and 22). Every
   sink now conducts all the time. Each bit has a bus switch and a dump switch, the sign and
   EN switches lead the bus current to WP or WN, and the dump is an always-on copy of the
   bus load in every path.

Codes taken while the bus still held a cell
   Unlatched codes changed the sign switches on a write bus that still held the cell just
   written (design review, row 23). The seven bits of a path are now latched with the row
   lines, on CKA for paths 0 to 3 and CKB for paths 4 to 7, in dynamic latches like the row
   latches, and the EN switch sits next to the bus.

2.4 LSB of DNL at the 31 to 32 carry
   Each bit's sink was one device of its own width (W=1 to 32), and the kit gives each width
   bin its own threshold. The sinks are now unit W=1 L=1 fingers, like the reference diode.

0.75 LSB of crosstalk with steering alone
   A bit's drain sat up to 39 mV lower on the bus than on the dump, from the bus's own trim
   drop and the series sign and EN switches, so every steering change moved the drain and
   coupled onto NBT through its overlap, and the L=1 sink current moved with its drain. Every
   bit now has an lvt cascode that holds its drain near 0.27 V.

Cascode gate moved by the steering edges
   The first cascode gate line was a 2 µA diode without a capacitor, and it moved by 10 to
   15 mV at the steering edges. It is now 30 µA from the bias block with 7 pF of gate, and
   settles within 350 ns of the supply ramp at every corner (startup bench).

LSB low after the cascodes
   Unit fingers and the 0.27 V drain took the LSB to 0.43 mV. The NBT reference now has 24
   fingers instead of 30, for 0.50 mV at tt, 0.71 mV at ss_cold and 0.45 mV at ff_hot.

False operating point of the bench at ss_cold
   The buffer-enable latches of the clock generator have no reset, and at ss_cold the
   operating point of the block bench settled with the clock generator near mid-rail and VG
   near 1 V. The bench now sets the latch and reset-chain nodes with .ic and the bias lines
   with .nodeset. KLU gave the same false point at ss_cold and is not used in this bench.
   The whole circuit has not shown it, but the latches should get a reset.

Crosstalk below the simulator's resolution
   At the default reltol of 1e-3, path 0's written level moved by 0.40 LSB at tt, 0.51 at
   ss_cold and 0.54 at ff_hot when the other paths' codes changed at every frame, against
   0.1 LSB (50 µV). The same run at tt with reltol=1e-4 read 0.17 LSB and 0.35 mV of NBT
   ripple instead of 0.47 LSB and 1.6 mV, so most of the first figures were the simulator's.
   The bench now runs at reltol=1e-4. The row stays in signoff/pending at 0.17 LSB, and the
   path from the other codes to path 0 is not yet separated between NBT, the cascode gate
   and the shared input.

Held back
---------

The steering DAC and a 2 mA output amplifier (32 fingers into 260 Ω, from the first cut's
48 fingers at 1.1 mA into 270 Ω) were first built together, and a clean-clone CI run of
commit c7e3e99 with both moved the gain change from code 1 to 16 at ff_hot to 0.60 dB
against 0.5 dB, where the first cut gives 0.20 dB. Three codegain runs at ff_hot side by
side (``signoff sim signoff/delayline.toml codegain --corner ff_hot``, schematic) separated
the two changes:

==========================  ===============  ===========================================
Circuit                     Gain change      Code-16 output samples off the fitted tone
==========================  ===============  ===========================================
First cut                   0.199 dB         1.8 mV rms
Steering DAC alone          0.178 dB         1.6 mV rms
2 mA amplifier alone        0.651 dB         7.1 mV rms, path means from -9.0 to +10.9 mV
==========================  ===============  ===========================================

The steering DAC is therefore in the circuit and the amplifier stays held back. The
code-16 window reads cells written 100 to 170 ns after reset, and the sum node shows the
same path pattern there in the first cut and with the 2 mA amplifier (path means from -4.8
to +6.0 mV, against 0.4 mV rms in the code-1 window). That points at cells written before
the bias has settled (324 to 342 ns in the startup bench), which was not probed further.
The fitted tone at the output grows from code 1 to code 16 by 2.3 % in the first cut and by
8.7 % with the 2 mA amplifier. The suspect is the amplifier's operating point, set through
a 100 kΩ gate resistor from a VGO that now carries 56 µA, still moving in the code-16
window; its gate and output were not probed. The CI run of c7e3e99, with both changes,
gave:

================================================  ================================  =========
Figure                                            Value                             Bench
================================================  ================================  =========
Delay errors at codes 8 and 16, three corners     within ±0.04 ns                   delay
Latency, tt, ss_cold, ff_hot                      1.43, 1.51, 1.40 ns               delay
SNDR, tt, ss_cold, ff_hot                         39.5, 36.8, 37.1 dB               delay
HD3, tt, ss_cold, ff_hot                          -47.5, -49.2, -49.0 dBc           delay
Flatness, tt, ss_cold, ff_hot                     -2.95, -3.64, -2.89 dB            flatness
Smoke SNDR and power, tt                          39.8 dB, 19.02 mW                 smoke
Gain change, code 1 to 16, ff_hot                 0.60 dB (limit ±0.5)              codegain
Code-16 onset error, ff_hot                       0.17 ns                           codegain
Bias settling, tt, ss_cold, ff_hot                336, 324, 342 ns                  startup
Spur after trim, samples 1 to 3                   -42.1, -43.2, -49.1 dBc           trim
Spur before trim, samples 1 to 3                  -26.9, -23.9, -27.8 dBc           trim
Model less transistors, samples 1 to 3            0.31, -0.36, 0.03 dB              trim
SFDR after trim, samples 1 to 3                   37.7, 36.2, 34.6 dB               trim
Trimmed SNDR under mismatch, samples 1 to 3       24.9, 25.1, 23.1 dB               trim
Shorted residue after trim, samples 1 to 3        0.63, 0.90, 0.46 mV rms           trim
Trim crosstalk, tt, ss_cold, ff_hot, reltol 1e-4  0.17, 0.096, 0.19 LSB (max 0.1)   crosspath
================================================  ================================  =========

The amplifier alone (benches/frontend.sp behind the model header of each corner, bypass
off) gave the same gain, a -3 dB frequency with the 700 Ω source of 553, 459 and 678 MHz at
tt, ss_cold and ff_hot, and HD3 at 124 mV in per side of -44.0, -42.0 and -42.6 dBc, from
-38.2, -36.8 and -39.4. HD3 below -50 dBc there would need about 3 mA a side: at a gm of
12 mS, 124 mV in swings the drain current by about 70 % of its bias. Fingers of L=0.25 and
0.35 gained 1 to 3 dB but cost bandwidth, and 10 to 30 Ω of source degeneration gained 1.5
to 3 dB for 7 to 11 % of the gain. Device bypass adds false distortion to such a run: with
the configuration's bypass=1 the buffer's HD3 read -64 dBc instead of -89 dBc, so the
frontend deck turns it off.

Crossed corners
---------------

``make crossed`` runs ``signoff sim`` on crossed/delayline.toml, which declares the seven
crossings as corners, on each block's shortest bench with the extracted bank, outside CI. An
earlier runner of its own ran the schematics. The crossings are ss_hot (ss, 1.7 V,
85 °C, slow passives), ff_hot_low (ff, 1.7 V, 85 °C, fast passives), ff_cold (ff, 1.9 V,
-40 °C, fast passives), ss_fastpassive (ss, 1.7 V, -40 °C, fast passives), ff_slowpassive
(ff, 1.9 V, 85 °C, slow passives), sf_cold and fs_cold (1.7 V, -40 °C, typical passives).
Its run of 2026-12-20, on the circuit with the steering DAC and the schematic bank, gave:

================================  ======  ==========  =======  ==============  ==============  =======  =======  ============
Figure                            ss_hot  ff_hot_low  ff_cold  ss_fastpassive  ff_slowpassive  sf_cold  fs_cold  Limit
================================  ======  ==========  =======  ==============  ==============  =======  =======  ============
Loop phase margin (deg)           89.9    91.8        87.2     89.2            89.4            88.0     90.3     ≥ 45
VG below VDD (V)                  0.389   0.549       0.626    0.303           0.725           0.483    0.252    plan ≥ 0.25
Bias settling (ns)                543     336         274      309             482             405      300      ≤ 1000
Token error after reset           0.019   0.006       0.003    0.011           0.002           0.003    0.002    ≤ 0.25
Sampler track constant (ns)       0.278   0.161       0.097    0.167           0.173           0.133    0.207    plan ≤ 0.25
Amplifier HD3, nominal (dBc)      -57.9   -56.4       -50.4    -53.0           -54.9           -52.4    -52.4
Trim crosstalk (LSB)              0.149   0.206       (21.5)   0.174           (35.6)          (4.57)   (8.80)   ≤ 0.1
Smallest trim step (LSB)          0.44    0.58        (0.60)   0.39            (-0.39)         (0.40)   (-7.37)  ≥ 0
Smoke SNDR (dB)                   38.5    (25.6)      (4.3)    33.8            32.1            not run  not run  ≥ 30 at tt
Smoke power (mW)                  12.1    (21.1)      (33.7)   10.6            20.7            not run  not run  ≤ 20 at tt
================================  ======  ==========  =======  ==============  ==============  =======  =======  ============

Every bias, clock and front-end figure holds at every crossing. The thin ones are VG at
fs_cold (0.252 V of headroom, with the loop gain down to 27.6 dB from 35 to 40 dB) and the
sampler's track constant at ss_hot (0.278 ns against the plan's 0.25 ns). The two smoke
runs at sf_cold and fs_cold were stopped when memory ran out and have no figures.

A partial ``make crossed`` on the extracted bank and this circuit (``signoff sim -j 2``,
2026-12-21) gave the same loop, bias and amplifier figures as the table, token errors of
0.019, 0.006 and 0.003 at ss_hot, ff_hot_low and ff_cold (the other crossings of the reset
sweep were not run), and the extracted bank's track constant (bank_track) of 0.340, 0.190,
0.110, 0.194, 0.177, 0.167 and 0.205 ns in the order of the table. The 0.340 ns at ss_hot
misses the 0.25 ns of the project's track_tau row and is listed in signoff/pending. The
crosspath bench was not run there, and the smoke bench only at ff_hot_low (27.85 dB, see
"Crossing at ff, 1.7 V and 85 °C: cells that start at VDD"; 39.90 dB since then).

Crossing at ff, 1.7 V and 85 °C: cells that start at VDD
   At ff, 1.7 V and 85 °C with fast passives (corner ff_hot_low) the smoke SNDR was
   27.85 dB against 30 dB (extracted bank, ``signoff run signoff/crossing.toml``). The
   delayed tone reaches the output at 96 ns, and the fit residual started at -8 to -12 mV
   and ended at +3 to +7 mV. The same deck with the input held at its common mode left
   0.10 mV rms, so the error needed the signal to show.

   The couplings and the bias are not the cause. In a run of the smoke deck with probes,
   the output amplifier's gates follow 0.91 times the sum nodes through a high-pass of 80
   to 100 ns within 0.4 mV rms. The probed sum-node waveform taken through a coupling of
   1 µs, or through none, gives 28.1 and 28.4 dB (computed from the probed waveforms, not
   simulated). The follower gates of the input buffer move differentially by at most
   0.2 mV with the tone, and IREF, VG, NBF, VGO, NBT and VCAS by at most 1.3 mV.

   The error is already on the sum nodes, whose differential samples alone give 18 dB.
   The paths reach the sum nodes at different levels and with different gains:

   ==========================================  ===============  ===============
   Figure (input held, ff_hot_low)             Paths 0 to 3     Paths 4 to 7
   ==========================================  ===============  ===============
   Read bus level                              570 to 588 mV    613 to 614 mV
   Sum-node common mode                        558 to 585 mV    613 to 614 mV
   Output common mode                          1454 to 1507 mV  1390 to 1393 mV
   Amplifier gain, output over gate (tone)     1.86 to 2.41     2.36 to 2.54
   ==========================================  ===============  ===============

   With the tone, the gate swing of paths 0 and 1 is 39 and 26 % above the mean of paths 4
   to 7. The amplifier is pseudo-differential, so it takes each path's common mode as a
   change of its current, and its gain is lowest on the paths with the largest swing.
   That cancels most of the spread, and the output path gains fall within ±4 %.

   The levels were set in the write path, and the cause was the state of the store after
   reset. Probes of the smoke deck at ff_hot_low (``signoff sim`` of a copy of the deck
   that saves path 0's write bus, buffer nodes, row lines and all 16 cells, 2026-12-21)
   showed every storage cell at 1.70 V at the operating point and until its row was
   first written: no row was selected in reset, so nothing set the cells, and the
   operating point put them at VDD. A cell keeps that level until its first write, up to
   16 frames after reset. While a write bus floats between the end of its buffer's window
   and the opening of its row switch (11.25 ns for path 0), its cells at 1.7 V leak into
   it through their off lvt write switches, with 1.1 V across them, at ff and 85 °C.
   Path 0's floating bus rose by 230 to 280 mV in the first two frames, when no row was
   selected yet, and by 33, 28, 24 and 20 mV a frame at 92 to 152 ns, falling as more
   cells were written. Its common mode, and the path's read level and gain with it, so
   followed the number of cells still at VDD. Two runs of the same probe deck separated
   the cause from the start of a signal:

   ==============================================  ==============================
   Run (ff_hot_low, 80 ns after the tone arrives)  SNDR
   ==============================================  ==============================
   Tone from 20 ns, as the smoke bench             27.85 dB
   Tone from 120 ns                                34.10 dB
   Tone from 20 ns, every cell set to 0.6 V (.ic)  40.97 dB
   ==============================================  ==============================

   So a tone that starts long after reset, as each burst of a repeater does, does not
   show the error, and the first frames after reset do.

   Three attempts were made. A shared 90 Ω tail for the two amplifier halves, with a
   matching 12.4 kΩ under the VGO diode, cut the output common-mode steps from 117 to
   46 mV, but the output path gains then spread from 0.91 to 1.19, the SNDR fell to
   20.3 dB and the amplifier's HD3 rose from -56.4 to -48.6 dBc, so it was not kept. The
   cure that was kept sets every cell in reset: the pointer logic selects every write row
   while reset is held (the row latches are transparent in reset), and the clock
   generator holds every buffer enable on in reset, so the buffers drive every cell of
   their store to the bus level before the first sample. Its first form put a small gate
   before each enable driver. That reversed the order of EN and ENB at each edge, and
   the bus jumped by +18 mV when its buffer turned off, where it fell by 12 mV before: the
   smoke SNDR was 30.97 dB at ff_hot_low with an output gain 1.6 dB above the kept form's. Each enable
   driver is now a NAND (EN) or NOR (ENB) as strong as the plain driver, one gate from
   its latch node as before. Their reset inputs first hung on the ring's own reset
   lines, and the 216 µm of added gate slowed those lines so much that the ring left
   reset with two tokens (CKL edges 2.5 ns apart). The drivers now take a reset copy of
   their own through an inverter and two drivers. With that, every cell starts at the bus
   level (541 mV at ff_hot_low), and the smoke bench gives 39.90 dB at ff_hot_low
   (``signoff sim`` of signoff/crossing.toml) and 40.51 dB at tt (``signoff sim`` of
   signoff/delayline.toml smoke --corner tt), both with the extracted bank. The crossing
   row is met and left signoff/pending.

Settling row near its limit
   The settling row's largest path error at ss_cold (filled rows, 35.9375 MHz, at most 1 %)
   read 0.726 % in the clean-clone CI run of commit 845e8b6 and 0.971 % in that of commit
   c5c85ba. The bench has no mismatch. A ``signoff sim`` of the bench at ss_cold on commit
   bb81584 with the clock generator and pointer logic of commit 4ad824e, so without the
   cells set in reset, gave 0.820 %. The path errors in per cent were:

   ==========================  ====  ====  ====  ====  ====  ====  ====  ====
   Run                         0     1     2     3     4     5     6     7
   ==========================  ====  ====  ====  ====  ====  ====  ====  ====
   Before the reset change     0.67  0.82  0.43  0.49  0.58  0.39  0.43  0.72
   CI of c5c85ba               0.64  0.49  0.21  0.53  0.97  0.52  0.11  0.82
   ==========================  ====  ====  ====  ====  ====  ====  ====  ====

   The amplitudes rose from 191 to 194 mV to 196 to 199 mV. The errors moved in both
   directions path by path, so the change reshuffled them rather than slowing every path,
   and the row still holds with 0.03 % to spare. The cause was not found.

False operating point at the crossings
   The figures in brackets come from runs that started from a false operating point: the
   dynamic gmin stepping failed, and true gmin stepping ended at a state with IREF at 3 mV,
   NBT at 0.35 V, VCAS at 1.02 V and the clock lines at mid-rail. That point meets no node
   equation (the host's 10 µA into the reference diode goes nowhere), and it comes from the
   solver with device bypass, not from a second state of the bias loop. With bypass off, the
   same deck at ff_cold converges by dynamic gmin stepping to IREF 0.827 V, NBT 0.667 V, VCAS
   0.782 V and the clock lines at the rails. A deck that stopped at 0.1 ns, set the option
   and resumed took 135 s for 30 ns at tt, against 94 s with bypass and 130 s without,
   because that run was started by the tran command, which keeps its options (see
   "Operating point solved without device bypass" for the form that works). Which decks
   fall into the false state is chaotic.
   The delay deck at ff_hot of a CI run fell into it with the clock generator's reset chain
   held by .ic and not without, and the other way round with rshunt=1e12 added, so no
   option or initial condition was kept. The crosspath deck now runs 0.1 ns first and,
   where IREF is then below 0.3 V (it sits at 0.79 to 0.95 V in a true start and near 10 mV
   in the false one), solves again without bypass for the whole run. The whole-circuit decks
   cannot do the same, because the Icarus co-simulation of the pointer logic does not
   survive a second transient in one session: the smoke deck so changed gave no output.
   The trim bench and the delay, flatness, codegain and settling benches therefore start
   ngspice from a script (sugarcap/spicerun.py, and scripts/run_deck.py for a plain deck)
   that reads the initial solution as soon as ngspice prints it, about a minute into the
   run. Where it showed the false state, the script stopped the run and started it again
   with 400 Newton iterations for the operating point in place of 100 (option itl1), and
   without bypass if that started false too. That order is replaced by the one under
   "Operating point solved without device bypass". In the CI run of commit 2d3c135,
   segments 3, 4 and 5 of
   trim sample 2 started false and ran 40 % slower without bypass. The same three decks
   started true with bypass and itl1=400, because the longer plain Newton solve converged
   without the gmin stepping that ends in the false state (runs of 0.05 ns, with the deck
   as written false again as a control). An earlier form let a false trim segment run to
   its end before it ran it again, which cost about two and a half runs of that segment.
   The landing CI of commit 550c5ef, which had that form, did not finish within its two
   hours, and its log does not show which runs started false. The smoke and crosspath post
   scripts fail a run whose IREF, NBT or VCAS at 10 ns is more than 10 mV from its settled
   value.
   Without bypass, the smoke and crosspath decks at the five crossings gave:

   ================================  ==========  =======  ==============  =======  =======
   Figure                            ff_hot_low  ff_cold  ff_slowpassive  sf_cold  fs_cold
   ================================  ==========  =======  ==============  =======  =======
   Trim crosstalk (LSB)              0.019       0.010    0.012           0.025    0.030
   Smallest trim step (LSB)          0.56        0.64     0.65            0.43     0.50
   Smoke SNDR (dB)                   24.7        35.0     32.2            38.5     38.1
   Smoke power (mW)                  15.1        20.9     20.6            11.1     13.3
   ================================  ==========  =======  ==============  =======  =======

   The crosstalk figures come from the reworked bench below, its post script run on the
   crossed runs' waveforms. The 24.7 dB at ff_hot_low (fast devices at 1.7 V and 85 °C) is
   the circuit's own. Fitting out a drift and the path offsets leaves 4.5 mV rms of its
   6.0 mV residual, and its cause is not found, so it stays in signoff/pending. The power at
   ff_cold and ff_slowpassive is above 20 mW, whose row is at tt.

Operating point solved without device bypass
   Every whole-circuit run that goes through sugarcap/spicerun.py (the trim bench, its bank
   block run and the smoke, delay, flatness, codegain and settling benches) solves its
   operating point without device bypass and then runs its transient with bypass. The false
   state comes from gmin stepping with bypass on, and with bypass off it did not occur in
   any deck tried. The script moves the deck's tran line to a .tran card. The control block
   then turns bypass off, starts the run with run, pauses it after five points (stop after
   5), sets bypass back to the deck's own value and resumes. ngspice applies an option
   changed during a pause only to a run started by run from the deck's analysis card; a run
   started by the tran command keeps the options it started with. The pause keeps the
   Icarus co-simulation of the pointer logic, because the run is one transient and not two.
   With the pointer logic alone and a 20 ns clock, the write rows, the read row and VALID
   switched at the same instants with and without the pause.

   A trim segment (shorted input, zero codes, tt) run for 40 ns gave these figures:

   ======================================  =========  =================  ===================
   Start                                   CPU s      Transient load s   Transient iterations
   ======================================  =========  =================  ===================
   As written, bypass throughout           227        135                9345
   Operating point without bypass, paused  235        136                9342
   Without bypass throughout               299        204                9325
   ======================================  =========  =================  ===================

   The paused run's outputs stayed within 0.8 mV of the run as written, and CKL within
   12 mV at its edges.

   The starts were counted on runs stopped at 0.05 ns, on the decks the benches write. The
   trim segments were taken at tt with samples 1010001 to 4040001 (segments 1 to 5) and
   5050001 and 6060001 (segments 1, 3 and 4), and at ss_cold and ff_hot with samples 1010001
   (segments 1 to 5) and 2020001 (segments 1, 3 and 4). Segments 3 to 5 had codes of about
   ±20. The delay, flatness, codegain and settling decks ran at each corner without
   mismatch. Before is the former order (as written, then with itl1=400, then without bypass
   for the whole run), and after is the operating point solved without bypass.

   ======================  =====  ================  ===================  ===========
   Decks                   Count  False as written  False with itl1=400  False after
   ======================  =====  ================  ===================  ===========
   Trim segments, tt       26     6                 6                    0
   Trim segments, ss_cold  8      1                 1                    0
   Trim segments, ff_hot   8      4                 2                    0
   Other benches           12     0                 0                    0
   ======================  =====  ================  ===================  ===========

   Every false start had IREF at 11.06 mV, CKL at 0.70 to 0.73 V and the outputs at 58 to
   82 mV. Segments with equal codes fell together (1 with 2, 4 with 5), because their
   operating points solve the same equations. A true start took 23 to 54 CPU s, about the
   same with and without bypass (means of 35.8 and 33.6 s over the 43 decks that started
   true both ways). The 9 decks that ran without bypass in the former order spent 120 to
   156 CPU s on three starts and then about 34 % more per simulated nanosecond.

   The checked start stays as the safety net. A run whose initial solution still shows the
   false state is stopped and started again with itl1=400, then with source stepping in
   place of gmin stepping (option gminsteps=0), each with the operating point solved without
   bypass. A run that starts false all three times fails. Neither restart was needed in
   these runs. On trim segment 3 of sample 1010001 at tt, false as written and with
   itl1=400, both restarts started true, in 39 and 71 CPU s. At the pause ngspice prints
   the last message of the operating point solve (for example "doAnalyses: Too many
   iterations without convergence" after the failed plain Newton solve), and the run goes
   on.

Trim crosstalk read from a settling reference
   The crosspath bench drew its reference line through the quiet frames 1, 2, 9 and 10,
   and frames 1 and 2 still settle after reset, so the drift was read as crosstalk. At
   ff_hot_low a run with the other codes held at 0 drifted by 0.35 LSB from frame 1 to
   frame 4. The bench now steps path 0 through its codes first and holds +63 from frame 8.
   The other codes move in frames 11 to 15, and the reference is a parabola through frames
   9, 10, 18 and 19, in each of which no other latch has held or taken a new code for three
   frames. In a run at tt with the other codes held, that reference leaves 0.003 LSB. On
   the schematic bank the crosstalk is 0.016, 0.040 and 0.013 LSB and the smallest step
   0.545, 0.402 and 0.648 LSB at tt, ss_cold and ff_hot (``signoff sim``, post script
   rerun on the same waveforms). While the codes move, VCAS ripples by 1.4 to 1.9 mV and
   NBT by 0.14 to 0.24 mV. The level in frame 8, the first after path 0 jumps from -1 to
   +63, falls short by 0.46 LSB at tt and 0.89 LSB at ss_cold, likely incomplete write
   settling, which matters for a trim that changes codes every frame.

Sampler bank layout
-------------------

The bank is drawn by layout/sampler_bank.tcl (``make layout``) from the kit's Magic device
generators. One unit path is drawn once and placed eight times in the order 0 4 2 6 7 3 5 1
from the top, so that group A (paths 0 to 3) and group B (paths 4 to 7) share their
centroid. Each path's hold capacitors sit in a row as dummy, P, N, dummy. Every device has
its own guard ring, and the shared nets run on metal4 spines with their pins on the top
edge. The first cut is loose, 407 by 772 µm (313,994 µm²), and DRC (KLayout deck and Magic's
full rules) and LVS pass in ``signoff run signoff/sampler_bank.toml``. There are no dummy
transistors, no dummy capacitor rows above and below the stack, and the P and N order is
the same in every row.

Gain up 0.7 dB with the bank extracted
   The smoke run at tt gave 3.59 dB of gain on the schematic and 4.33 dB with Magic's
   extraction of the bank (``signoff sim``). The same run with every wiring capacitor
   removed from the extraction gave 3.59 dB, and with every coupling moved to ground 4.77
   dB, so the rise comes from wiring capacitance to ground. Each hold node carries about
   65 fF, against the 5 fF estimate of the schematic, and about 22 fF of it is Magic's
   fringe on the MIM plates, which may count twice against the kit model's perimeter term.
   The buffer's gate-drain charge reaches a larger hold node as a smaller error, which would
   raise the gain, but that is not shown. No binding row depends on the absolute gain.

Extraction too slow for CI
   Magic draws every unit sink of the trim DAC as its own device, so the extracted bank has
   1,104 MOSFETs (648 in the schematic) and 7,698 capacitors. A smoke run at tt with it took
   17.5 minutes, against 13.9 minutes for the same extraction with parallel fingers merged
   (m and mult, as the schematic writes them) and couplings under 1 fF grounded at both ends
   (scripts/merge_extraction.py, ``make extract``), the two run side by side. The merged
   netlist keeps 648 MOSFETs, 1,142 couplings (6.0 pF) and 8.5 pF to ground, and gave 42.2
   dB SNDR, 4.39 dB gain and 15.85 mW, against 39.8 dB, 4.33 dB and 15.87 mW for Magic's
   netlist. The SNDR differs by more than the ±0.7 dB of numerical noise seen in such runs
   (see "Transient tolerance kept at 1"), and the cause is not separated.

Extracted bank fails the delay row at ss_cold
   The clean-clone CI run of commit 84ba89d simulated every whole-circuit bench with the
   merged extraction. At tt and ff_hot the delay bench gave 39.3 and 39.4 dB SNDR, but at
   ss_cold 20.4 dB against 30 dB, with path offsets from -13.9 to +12.5 mV, gains within
   ±2.7 % and sampling times within ±124 ps without mismatch, and the flatness and
   settling rows missed there too. The same delay run rebuilt in that configuration gave
   39.7 dB, and a block bench of the bank with its bias, input buffer and phases (a
   bank-paths deck read by its own script, since replaced by the trim bench's bank block
   run) gave the same path
   figures for the schematic and the extracted bank at ss_cold, within ±0.5 mV, ±1 % and
   ±40 ps. The logs of the three failed runs show that each started from the false
   operating point described under "False operating point in the trim runs", so the layout
   was not the cause. With the shielded bank below, the delay bench at ss_cold gives
   41.2 dB SNDR, -48.2 dBc HD3 and delay errors of -0.001 and -0.004 ns (``signoff sim
   signoff/delayline.toml delay --corner ss_cold``, extracted). The binding rows now
   simulate the merged extraction. The top-level wire estimates stay in, for the wiring
   between the blocks, so the input runs and latch clocks are counted twice.

Trim pins coupled onto NBT in the drawn bank (open)
   The crosspath bench with the first extracted bank read 13.8 LSB of crosstalk at tt and
   15.4 LSB at ff_hot, with 53 mV of ripple on NBT, against 0.17 LSB and 0.35 mV on the
   schematic. The extraction coupled NBT to each path's sign pin by 9.9 fF, to VCAS by
   235 fF and to INN by 35 fF. Grounded metal3 tracks now run on both sides of NBT and
   below VCAS in every path, and two grounded metal4 spines stand beside the NBT spine.
   NBT now couples 0.09 fF to each trim pin, 2.8 fF to VCAS and under 0.7 fF to the inputs,
   and VCAS 0.36 fF to each write bus (19 fF before), at the cost of 0.5 pF more on NBT and
   0.4 pF on VCAS and 3.6 % more area. The bench then read 3.86 LSB at tt with 8.6 mV on
   NBT. What remains comes from the DAC's own wiring: each sink drain couples about 2.7 fF
   onto NBT, the cascode drains couple 3 fF to the sink drains, which bypasses the
   cascodes, and the latch outputs couple 6 to 7 fF to the DAC and dump nodes. Moving NBT
   and VCAS to the bottom of the channel and splitting the latch tracks from the DAC gave
   3.82 LSB, so it was not kept. With the reworked bench the extracted DAC reads 4.33, 28.4
   and 0.375 LSB at tt, ss_cold and ff_hot, and at ss_cold code -1 hardly moves path 0
   (smallest step -0.074 LSB) while code +63 overshoots, so the DAC's drawn wiring still
   needs work (signoff sim of commit 224c07c; tt from commit 5361396, the same deck).

Stale cells in an incremental layout build
   A ``make layout`` after a change to the script shorted VDD, VSS and the inputs together,
   because Magic reloaded the saved cells of the last build and painted over them. The
   script now deletes ``build/layout/*.mag`` before it draws. A clean build, as in CI, was
   not affected.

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
