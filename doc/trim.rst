Offset trim
===========

Each of the eight sampler paths has its own offset, mostly from the mismatch of its
switched-inverter buffer. The offsets repeat every eight samples and appear at the output
as spurs at multiples of Fs/8. Every path therefore has a 7-bit trim current DAC that sinks
current from one of its two write buses while the buffer is enabled. The DAC is set through
the TRIMk[6:0] pins of path k.

========  ===================================================================
Bit       Function
========  ===================================================================
6         Sign. Low sinks from WP, high sinks from WN.
5 to 0    Magnitude, binary weighted, 0.53 uA LSB into the write bus.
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
2. In a second run beside the first, codes of +16 on the even paths and -16 on the odd
   ones are applied and the offsets measured in the same way. The step is fitted to the change that this known
   pattern made.
3. The final codes are the untrimmed offsets divided by the fitted step, rounded.

The calibration run does not depend on the first one, so both run side by side. A trim that
first applied codes computed from a nominal step and then corrected the step would need
one more run in sequence.

The fit fails when its rms residual exceeds a fifth of the fitted change, or when the fitted
step differs from the nominal one in sign or by more than a factor of 2. A path that needs
more than ±63 is clipped at the end of the range and reported.

The offsets of the individual read inverters within a path repeat only every 128 samples.
They do not reach the Fs/8 bins, and a per-path trim cannot remove them. They remain as a
fixed pattern at multiples of 3.125 MHz, which shows in the SNDR after trim.

Trim bench
----------

The bench runs the procedure on the whole circuit as transistors, with the pointer logic in
Icarus, at code 1. It is a command bench that signoff runs once for each mismatch sample
(three samples at tt). ngspice draws the mismatch device by device in netlist order, so
every run of one netlist with one seed gets the same offsets. The bench splits each sample
into five runs of one deck, which differ only in their ``.param`` lines (the input tone and
the trim pins). It checks that before each run starts.

=======  ==========================  ===========  ==========================================
Segment  Input                       Codes        Used for
=======  ==========================  ===========  ==========================================
1        shorted (both sides 0.9 V)  zero         untrimmed path offsets
2        shorted                     ±16          fitted step
3        21.875 MHz tone             zero         untrimmed Fs/8 spur, gain, model agreement
4        21.875 MHz tone             final codes  Fs/8 spur and SNDR after trim
5        46.875 MHz tone             final codes  SFDR after trim
=======  ==========================  ===========  ==========================================

The tones are 100 mV peak differential through the 50 Ω source resistors of the harness,
and start 20 ns into the run, after reset has been released. Each segment simulates 440 ns
and takes 128 output samples, one per 2.5 ns slot, from two frames after VALID rises. The
128 samples hold whole cycles of both tones (bins 7 and 15), so a tone averages out of each
path's mean. Segments 1 and 2 run together, then segments 3 and 4, then segment 5. No
sample runs more than two ngspice processes at once, because each holds about 1.8 GB and
three samples run side by side. Each process runs on one thread, with the KLU solver that
the harness selects and the device bypass of the configuration.

The nominal step is the 0.5 mV input-referred LSB multiplied by the design gain of 1.55 at
tt, with a positive sign. It only bounds the fitted step, which must agree with it in sign
and within a factor of 2.

Two checks show that the runs of a sample drew the same mismatch. Segments 1 and 3 have equal
codes, and no path offset may differ between them by more than a quarter of the rms untrimmed
offset, or 1 mV where that is larger. Segments 4 and 5 are not compared, because their two tones move the path means differently, by up to 4 mV at tt. A tone moves a
path's mean by up to about 0.7 mV through the even-order distortion of the path, while runs
with independent draws differ by about 1.4 times the rms offset.

Running the bench
-----------------

Build the pointer logic first, then run the bench at the typical corner from the project
root:

.. code-block:: sh

   iverilog -g2012 -o build/delay_control.vvp rtl/delay_control.sv rtl/delay_control_cosim.sv
   signoff sim signoff/delayline.toml trim --corner tt -j 1

With ``-j 1`` the samples run one after the other. Each sample runs up to two ngspice
processes at a time, and each of them holds about 1.8 GB, so allow for that when you choose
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
rose, the spectrum figures of every tone segment, both draw checks, the nominal and fitted
steps, and one line for each path. The path line gives the untrimmed offset, the calibration
code and the offset that it left, the final code, and the residual offset both predicted from the
fitted step and measured in segment 4. Offsets are at the differential output, in mV. Any
path at the end of its range is named. The last progress line gives the CPU time of the
ngspice runs per simulated nanosecond.

The figures come last:

======================  =======  ==================================================  ============
Figure                  Segment  Meaning                                             Limit
======================  =======  ==================================================  ============
``spur_dbc``            4        largest Fs/8 spur after trim                        at most -50
``untrimmed_spur_dbc``  3        largest Fs/8 spur before trim                       printed
``sfdr_db``             5        SFDR after trim                                     at least 50
``model_error_db``      1, 3     model Fs/8 spur less the transistors', before trim  within ±3
``trimmed_sndr_db``     4        SNDR after trim, limited by the read cells          printed
``paths_at_limit``      final    paths whose code is at -63 or +63                   printed
======================  =======  ==================================================  ============

All spurs are in dBc and come from the 128-point spectrum of the held samples, taking the
largest of bins 16, 32, 48 and 64. The model spur is computed from the segment 1 path
offsets and the segment 3 carrier amplitude. ``sfdr_db`` is a stretch row.

The bench exits with an error, and prints no figures, when an ngspice run fails, a trim pin
is not at the level of its code, VALID rises too late for 128 samples, the step fit fails,
or the draw check fails. The log of the failing run is named in the message.
