Offset trim
===========

Each of the eight sampler paths has its own offset, mostly from the mismatch of its
switched-inverter buffer. The offsets repeat every eight samples and appear at the output
as spurs at multiples of Fs/8. Every path therefore has a 7-bit trim current DAC that sinks
current from one of its two write buses while the buffer is enabled. Its cascoded sinks
conduct all the time and send their current to a dump inverter whenever it is not on the
bus. The DAC is set through the TRIMk[6:0] pins of path k, which are latched on the row
clock of the path's group (CKA for paths 0 to 3, CKB for paths 4 to 7), so a pin change
takes effect at the next row latch.

========  ===================================================================
Bit       Function
========  ===================================================================
6         Sign. Low sinks from WP, high sinks from WN.
5 to 0    Magnitude, binary weighted, about 0.64 uA LSB into the write bus.
========  ===================================================================

A code runs from -63 to +63 in steps of about 0.5 mV referred to the input at tt, so the
range covers about ±31.5 mV. A positive code lowers WP, which acts like a positive
differential input offset and raises the output.

Trim procedure
--------------

The trim is found from the output alone, with the input shorted:

1. With all codes at zero, the held output of each path is averaged over 16 frames. Each
   path is read through 16 storage cells in turn, so this average includes the mean offset
   of its cells. The offsets are taken relative to the mean of all eight paths.
2. In the same run, the codes then move to +16 on the even paths and -16 on the odd ones.
   Two frames later, each path's output is compared with the output of the same cell 16
   frames earlier, at zero codes, so the cell offsets cancel and two frames are enough. The
   step is fitted to the change that this known pattern made.
3. The first-pass codes are the untrimmed offsets divided by each path's own step, its
   change over its calibration code, rounded. The gains and DACs of the paths differ by
   several percent, so one common step would leave a path with a large offset a large
   residue.
4. A short run with the input shorted at the first-pass codes reads each path's residue
   from two frames, compared with the same cells at zero codes. The step of a path is not
   the same for both signs and every code, because the trim current is sunk from one side
   of the buffer, whose output resistance differs between the sides, and because the bits
   of the DAC do not match exactly. Each code is therefore moved by its residue over the
   mean step between zero and that code (its chord), and a path whose first code is under
   8 keeps its calibration step.
5. The result is checked with the input still shorted at the final codes, so that the
   residue is seen apart from any shift of the path means that a signal causes. Four
   frames are compared with the same cells at zero codes, and the change is added to the
   untrimmed offsets.

A common step is fitted to all eight changes as a check. The fit fails when its rms
residual exceeds a fifth of the fitted change, or when the fitted step differs from the
nominal one in sign or by more than a factor of 2. A path's own step must agree with the
common one in sign and within a factor of 1.5. A chord that disagrees with its path's own
step by more than that is reported, and the second pass takes the step instead. A path that
needs more than ±63 is clipped at the end of the range and reported.

The offsets of the individual read inverters within a path repeat only every 128 samples.
They do not reach the Fs/8 bins, and a per-path trim cannot remove them. They remain as a
fixed pattern at multiples of 3.125 MHz, which shows in the SNDR after trim.

Trim bench
----------

The bench runs the procedure on the whole circuit as transistors, with the pointer logic in
Icarus, at code 1. It is a command bench that signoff runs once for each mismatch sample
(three samples at tt). ngspice draws the mismatch device by device in netlist order, so
every run of one netlist with one seed gets the same offsets. The bench splits each sample
into five runs of one deck, which differ only in their ``.param`` lines (the input tone, the
trim pins and the time at which the pins change) and in their ``.control`` blocks (the run
length and the pin checks). It checks that before each run starts.

=======  ==========================  ==================  =====================================
Segment  Input                       Codes               Used for
=======  ==========================  ==================  =====================================
1        shorted (both sides 0.9 V)  zero, then ±16      untrimmed path offsets, path steps
2        21.875 MHz tone             zero                untrimmed Fs/8 spur, gain, model
                                                         agreement
3        shorted (both sides 0.9 V)  first-pass codes    residue of the first pass (two
                                                         frames)
4        21.875 MHz tone             final codes         Fs/8 spur and SNDR after trim
5        shorted, then 46.875 MHz    final codes         residue after trim (two frames),
         tone                                            then SFDR after trim
=======  ==========================  ==================  =====================================

The tones are 100 mV peak differential through the 50 Ω source resistors of the harness.
They start 20 ns into the run, after reset has been released, and rise linearly over their
first cycle, which cancels the first-order transient of the input and output coupling
capacitors. Each segment simulates 425 ns and takes 128 output samples, one per 2.5 ns
slot, from two frames after VALID rises. Segment 1 runs 505 ns and segment 3 145 ns.
Segment 5 holds its input
shorted for the first two frames of samples, starts its tone at 120 ns and takes its
window from 165 ns, so it runs 485 ns. The 128 samples hold whole cycles of
both tones (bins 7 and 15), so a tone averages out of each path's mean. In segment 1 the
pins move to the calibration codes at 420 ns, just after the window at zero codes ends, and
the calibration samples start at 460 ns.

A segment whose initial solution shows the false state that device bypass can leave (IREF
below a quarter of the supply or the outputs below half of it) is stopped as soon as
ngspice prints that solution and started again with 400 Newton iterations for the
operating point in place of 100 (option itl1), and if that starts false too, without
bypass, which takes about 40 % longer. Segments 1 and 2 run together, then segment 3 beside
the bank block run, then segments 4 and 5. Each
process runs on one thread, with the KLU solver that the harness selects and the device
bypass of the configuration, and holds about 2 GB. With three samples side by side a trim
bench runs six ngspice processes at once.

The residue after trim and that of the first pass each take two of the 16 cells of each path. Each sample of those frames is
compared with the sample at the same instant of segment 1, which read the same cell at zero
codes, so the cell offsets cancel. What remains is the spread of the read gain between
cells times the code's change, about 0.1 to 0.2 mV for the largest codes.

The nominal step is the 0.5 mV input-referred LSB multiplied by the design gain of 1.55 at
tt, with a positive sign. It only bounds the common step, which must agree with it in sign
and within a factor of 2.

Draw comparison
---------------

Runs of a sample with equal codes must show the same path offsets, apart from what a signal
does to the path means. The bench compares four pairs: segments 1 and 2 (zero codes), the
shorted residue and segment 4, the residue and segment 5, and segments 4 and 5 (final
codes). For each pair it prints the shift of every path and
whether the largest shift stays within the draw tolerance, a quarter of the rms untrimmed
offset or 1 mV where that is larger. Independent draws differ by about 1.4 times the rms
offset. A miss is counted in ``draw_misses`` rather than stopping the bench, because a tone
that moves the path means also misses, and that is a fault of the circuit to be shown, not
hidden.

Bank block run
--------------

The model's pre-trim spur comes from a block run of the bank, so it never sees the output of
the whole circuit. Beside segment 3, each sample runs a deck of the top level cut after the
read-bus loads: bias, input buffer, clock generator, sampler bank and read-bus loads, in the
top level's own order and with the same header and cells. ngspice draws mismatch device by
device in the order of the flattened netlist, so every device of the block deck gets the
draw it has in the whole circuit. Each write bus is loaded as its storage array loads it:
one cell written, its read rows off, and the 15 idle cells as one switch per side. The row
latches on CKA and CKB are replaced by 140 fF each.

The block run uses the harness's clock, reset and reference, every code at zero, the input
shorted until 80 ns and then the 21.875 MHz tone of segment 2 rising over its first cycle,
and runs 475 ns. A written level is ``WP`` less ``WN`` 50 ps before the row latch of the
path's group that follows the fall of its enable, which is the level that the cell keeps.
Its sampling instant is the last fall of the path's phase before that. The shorted offsets
are the means of the written levels of the samples taken from 30 to 80 ns. With the tone,
the bench takes 16 samples a path once the tone has risen, which hold seven whole cycles,
and fits one offset a path and one sine common to all paths at the sampling instants. This
gives the written offsets and the carrier at the write buses. The read-bus loads are not
switched, so each path's load offset is its ``RDP`` less ``RDN`` over the run, and a load
that moves by more than 1 mV stops the bench.

The read inverter of a cell drives a copy of itself, so the read stage has a gain of −1 and
a load's trip point sets the bus level one to one. The model therefore puts each path's
offset on the read bus as the written offset with its sign inverted plus the load offset,
and the carrier as the written carrier, and turns them into the Fs/8 spur. It leaves out
the mean of the 16 read inverters of each path, about 1 mV, and the injection of the write
and stage-3 switches. The bench prints the model spur with and without the load term, the
model's path offsets referred to the output beside those of segment 2, and the tone's shift
of each path mean in the bank beside the whole circuit's (segment 2 less segment 1).

Every segment deck and the block deck print the threshold shift (``delvto``) of five
transistors: the first of the top level, a buffer transistor of paths 0 and 5, and the
read-bus load NMOS of paths 1 and 7, the last transistor that the two decks share. The bench
stops unless the block deck and segment 3 agree on every one to the printed six digits.

Running the bench
-----------------

Build the pointer logic first, then run the bench at the typical corner from the project
root:

.. code-block:: sh

   iverilog -g2012 -o build/delay_control.vvp rtl/delay_control.sv rtl/delay_control_cosim.sv
   signoff sim signoff/delayline.toml trim --corner tt -j 1

With ``-j 1`` the samples run one after the other. Each sample runs two ngspice
processes at a time, and each of them holds about 2 GB, so allow for that when you choose
``-j``.

Each sample leaves its own folder under ``build/signoff/delayline.sim.trim/spec/trim/``,
which contains:

* ``command.log``, all that the bench printed
* ``common/``, the project files rewritten with absolute paths, and a link to the compiled
  pointer logic
* ``segmentN/``, the deck, the ngspice log and the waveform file ``trim.txt`` of segment N

The bench can only run under signoff, which gives it the model header, the cell netlist and
the run folder.

Results
-------

As it runs, the bench prints each segment as it starts and ends, the time at which VALID
rose, the spectrum figures of every tone segment, the calibration change of each path, the
nominal and common steps, each path's own step and its chord, the four draw comparisons,
and one line for each path. The path line gives the untrimmed offset, the calibration code
and the change that it made, the first-pass code and its residue, the final code, and the
final residue predicted from the chord, measured shorted at the start of segment 5 and
measured with the tone in segment 4. Offsets are at
the differential output, in mV. Any path at the end of its range is named. The last
progress line gives the CPU time of the ngspice runs per simulated nanosecond.

The figures come last:

======================  =======  ===================================================  ===========
Figure                  Segment  Meaning                                              Limit
======================  =======  ===================================================  ===========
``spur_dbc``            4        largest Fs/8 spur after trim                         at most -50
``untrimmed_spur_dbc``  2        largest Fs/8 spur before trim                        printed
``sfdr_db``             5        SFDR after trim                                      at least 50
``model_error_db``      2, bank  model Fs/8 spur less the transistors', before trim   within ±3
``trimmed_sndr_db``     4        SNDR after trim under mismatch                       at least 30
``paths_at_limit``      final    paths whose code is at -63 or +63                    printed
``residue_rms_mv``      1, 5     rms path offset after trim, input shorted            printed
``tone_shift_mv``       all      largest path shift between runs of equal codes       printed
``draw_misses``         all      pairs whose shift exceeds the draw tolerance         0
======================  =======  ===================================================  ===========

All spurs are in dBc and come from the 128-point spectrum of the held samples, taking the
largest of bins 16, 32, 48 and 64. The model spur comes from the bank block run alone.
``sfdr_db`` is a stretch row. The limits of
``trimmed_sndr_db`` and ``draw_misses`` are the project's own rows.

The bench exits with an error, and prints no figures, when an ngspice run fails, a trim pin
is not at the level of its code early in the run or at its end, VALID rises too late for
128 samples, the window at zero codes runs past the code change, the step fit fails, or a
run's initial solution has IREF or the outputs far off (a false operating point).
The log of the failing run is named in the message.
