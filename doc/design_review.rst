Design review
=============

The table lists the faults found in the plan before design started. Each was shown with a
concrete failing case, and each row gives the fix taken and the run that covers it. Rows 12
and 13 came from a second reading of the plan against the specification. Rows 14 to 24 came
from a review of the first whole-circuit cut, its netlists, benches and runs. Rows 25 to 28
came from the drawn bank and the crossed corners, and row 29 from the model bench. Rows 30
to 37 came from a review of the drawn bank, the trim and the model after three landings with
the drawn bank, and row 38 from a reading of the documents against the delay bench.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Per-path offsets taken from block runs with the same seed are independent of the
       whole circuit's, because mismatch is drawn device by device in netlist order. Two
       independent spurs agree within 3 dB only about a third of the time.
     - high
     - The model takes each sample's offsets from the shorted-input run of the same
       whole-circuit netlist and seed. Block runs give only gains, bandwidths and noise.
     - trim bench, model_agreement row, three samples
   * - 2
     - Regular-Vt inverters at ss_cold need about 1.77 V for Vtn + \|Vtp\| and run
       subthreshold at 1.7 V, so the read bus settles in about 4 ns against a 2.5 ns slot.
     - high
     - Every inverter stage uses lvt devices, with the NMOS about five times the PMOS, so
       that Vm sits near 0.65 V at every corner.
     - flatness, delay and function rows at ss_cold
   * - 3
     - A 0.85 V common mode at ss_cold needs a follower gate bias above the OTA's reach and
       nearly turns off both halves of an lvt transmission gate.
     - high
     - Common mode near 0.65 V, an lvt follower in an isolated p-well with its body on its
       source, an OTA with an lvt PMOS pair, switches sized on their NMOS half.
     - cmloop bench prints VG and its margin to VDD at every corner; hd3 row at ss_cold
   * - 4
     - Codes 16, 8 and 1 in one 640 ns run leave no 128-sample window at one code, so HD3 is
       read across a phase step.
     - high
     - The delay bench runs code 1 for 128 samples first, then codes 8 and 16 for 32 samples
       each.
     - delay bench; spectrum tests with a known HD3
   * - 5
     - One trim sample is five 360 ns segments in a row, which at 1 to 5 CPU seconds per
       simulated nanosecond exceeds the 30-minute default limit of a run.
     - high
     - The segments are separate runs of one netlist and seed, so the mismatch is the same
       in each, and independent segments run side by side. Every bench sets its minutes.
       The measured rate is in the README.
     - CI run time
   * - 6
     - A drawn sampler bank in a configuration of kind models alone would get no DRC, LVS or
       extraction.
     - high
     - Once drawn, the bank gets its layout key in the models configuration and a
       configuration of kind analog of its own.
     - not built yet, listed in signoff/pending
   * - 7
     - The read inverter offsets of the 16 cells of a path repeat every 128 samples, miss
       the Fs/8 bin and are not removed by the per-path trim.
     - medium
     - Read inverter PMOS at W=3 L=1 and NMOS at W=8 L=0.5, about 2 mV a side. The trim
       bench prints the SNDR of the trimmed tone under mismatch.
     - trim bench, trimmed_sndr_db and the sfdr stretch row
   * - 8
     - The follower gates sit on 100 kΩ and 2 pF and settle only after about 1 µs.
     - medium
     - PMOS switches short the gate resistors while RSTN is low, and a start-up pull-up
       helps VG. The benches load the bias block with the real bias networks.
     - bias_startup and cm_loop_stability rows at every corner
   * - 9
     - The noise budget left out the bias resistors at 85 °C, the follower's excess noise
       and the output gate resistor, and dividing by the gain near DC diverges below the
       coupling corners.
     - medium
     - The figure is the output noise from DC to 200 MHz over the square of the mid-band
       gain, budgeted at 400 µV. The noise bench runs .noise in the track, write and read
       phases at 85 °C with the bias resistors in, refers the read and output stages through
       the sinc of the hold, and adds the kT/C of both sampling stages.
     - noise row at every corner (scripts/noise_bench.py), small_hold_cap fault
   * - 10
     - 300 Ω of poly load at its high corner with 1 pF puts the output pole near 410 MHz at
       ss_cold.
     - medium
     - RL about 270 Ω at 1.1 mA; the amplifier alone measured 544 MHz at ss_cold.
     - flatness row at ss_cold
   * - 11
     - Path offsets recomputed from the kit's mismatch data are about 7 mV, so the
       untrimmed spur is near -25 dBc.
     - medium
     - Trim range of ±63 steps of about 0.5 mV covers 4.5 σ. Paths at the end of the range
       are reported.
     - trim bench prints each path's offset and code, and paths_at_limit
   * - 12
     - RSTN released within tens of picoseconds of a falling CLKP edge can free some
       flip-flops of the ring before the edge and others after it, which loses or doubles
       the token for good.
     - high
     - RSTN is retimed by two flip-flops on rising CLKP in clock_gen, so the whole ring is
       freed 1.25 ns before its next active edge.
     - resetsweep bench: nine releases 0.25 ns apart across a clock period, token count
       within 0.011 of one at every corner (reset_release row of the project)
   * - 13
     - Every test tone repeats in exactly 320 ns, so a cell rewritten with incomplete
       stage-2 settling already holds its next value. With a 2.25 ns stage-2 time constant
       at ss_cold, 3.6 % of the old sample stays on path 0.
     - high
     - The buffer was doubled and the write switch widened, for a stage-2 time constant of
       1.2 ns at ss_cold, buffer included (block run, 0.05 % residue after 7.5 ns).
     - settling bench at ss_cold: filled rows, 35.9375 MHz (48.4375 MHz in its first
       form), stage2_settling row of the project (1 % limit on any path's departure from the
       mean of the eight). The first form gave 2.54 % on path 1; the present form gives
       0.94 %, with the reasons not separated (design notes).
   * - 14
     - The trim DAC cut its binary sinks off between enables and for every bit at 0. Each
       drain fell to VSS and jumped back at every edge, kicked the shared NBT line, and made
       each path's step depend on the other paths' codes. A dump node of one diode could
       not source the sinks' current, and steering on EN alone left every bit at 0 cut off.
     - high
     - Every sink conducts all the time. Unit W=1 L=1 sinks with lvt cascodes, a bus and a
       dump switch for every bit, and a dump that copies the bus load in every path.
     - crosspath bench, trim_crosstalk and trim_monotonic rows of the project; 0.016,
       0.040 and 0.013 LSB on the schematic bank, missed by the extracted bank (row 28)
   * - 15
     - Codes applied while the write bus still held the cell just written flipped the sign
       switches onto it, about 2.2 mV on that cell.
     - high
     - The codes are latched with the row lines, on CKA for group A and CKB for group B,
       and the EN switch sits next to the bus.
     - crosspath bench (codes changed at every frame)
   * - 16
     - A tone moves the path means, and the draw check that showed it had been removed, so
       the residue was read with a tone on.
     - high
     - The draw comparison is printed for four pairs of runs in every sample. The residue is
       read with the input shorted, after a second trim pass. The circuit term behind the
       shift, up to 1.1 mV, is not found yet, and it holds offset_spur near -46 dBc.
     - trim bench: draw_match row of the project (stretch), tone_shift_mv and
       residue_rms_mv
   * - 17
     - Tones switched on abruptly leave transients in the input and output couplings that
       alone hold a 128-sample SNDR near 35 dB.
     - high
     - Every tone rises linearly over its first cycle, which cancels the first-order
       transient without longer windows.
     - smoke, delay, flatness, codegain, settling and trim benches
   * - 18
     - The per-cell read inverter offsets hold the trimmed SNDR under mismatch to 21 to
       25 dB.
     - high
     - A per-cell trim through the existing DAC is planned beyond the specification.
     - trimmed_sndr row of the project, listed in signoff/pending
   * - 19
     - The model's pre-trim spur is computed from the whole circuit's own path offsets, so
       its agreement with the transistors is circular.
     - high
     - Offsets from a DC block bench of the bank and arrays placed first in both netlists.
     - not built yet
   * - 20
     - 320 ns is exactly 15 cycles of 46.875 MHz, so a line that read the row just written
       would pass both delay rows.
     - medium
     - The code gain bench runs code 16 from reset with its tone starting at 90 ns and
       checks that the output stays quiet until 320 ns later.
     - code16_onset row of the project at ff_hot
   * - 21
     - The output amplifier had 0.3 V of quiescent drop and HD3 of -37 dBc at ±0.32 V a
       side.
     - medium
     - 32 fingers at 2 mA into 260 Ω gave the same gain and a wider bandwidth, and HD3 at
       124 mV in of -42 to -44 dBc; -50 dBc would need about 3 mA a side.
     - held back: alone it moved the gain change from code 1 to 16 at ff_hot to 0.65 dB
       (codegain bench); see the design notes, "Held back"
   * - 22
     - CI took 162 minutes on a clean clone, against a limit of 120.
     - medium
     - The trim rows come first in the lock. The trim calibration is folded into the
       shorted-input run and the final residue into the 46.875 MHz run. The transient
       tolerance stays at 1 after side-by-side runs. CI still takes more than the 75-minute
       target.
     - CI time in the README
   * - 23
     - The DAC needs about ±73 codes once the per-cell table is added to the path code.
     - medium
     - An eighth DAC bit with the per-cell trim.
     - not built yet
   * - 24
     - Without mismatch the eight paths differ by about 1 % in gain or timing, which holds
       the SNDR without mismatch to 31 to 34 dB.
     - high
     - Make the paths alike by design, budgeted for 45 dB.
     - not resolved yet; design notes, "Paths that differ without mismatch"
   * - 25
     - Magic's extraction of the drawn bank has 1,104 MOSFETs and 7,698 capacitors, and
       made a whole-circuit run about 25 % slower, which CI cannot carry.
     - medium
     - The benches take the extraction with parallel fingers merged and couplings under
       1 fF grounded at both ends.
     - make extract; every whole-circuit bench of signoff/delayline.toml
   * - 26
     - At five crossings of process, supply and temperature the whole-circuit and
       cross-path decks start from a false operating point.
     - medium
     - The false point comes from device bypass in the operating point. The crossed runs
       go without bypass. The crosspath deck, the trim bench and the delay, flatness,
       codegain and settling benches start again without bypass as soon as the initial
       solution shows the false state, and the smoke and crosspath benches fail a run that
       starts far off.
     - smoke and crosspath at the five crossings; design notes, "False operating point at
       the crossings"
   * - 27
     - With the extracted bank the delay bench at ss_cold reads 20.4 dB of SNDR against
       30 dB, with path offsets of ±14 mV and timing of ±124 ps without mismatch.
     - high
     - Those runs started from the false operating point of row 26. Rebuilt, the same run
       gave 39.7 dB, and with the shielded bank 41.2 dB.
     - delay bench at ss_cold, extracted; design notes, "Extracted bank fails the delay row
       at ss_cold"
   * - 28
     - In the drawn bank the trim pins coupled 9.9 fF each onto NBT, and the DAC's own
       wiring still couples its sink drains onto NBT and its latch outputs onto the DAC
       nodes. At ss_cold the extracted DAC gives code -1 almost no step.
     - high
     - Grounded shields beside NBT and VCAS took the pin coupling to 0.09 fF. The DAC's
       own wiring is not mended yet.
     - crosspath bench, extracted: trim_crosstalk and trim_monotonic listed in
       signoff/pending
   * - 29
     - model_agreement feeds the model with the path offsets of the whole circuit's own
       shorted-input run, so it checks the spur arithmetic and never the model's offsets.
     - high
     - A DC block bench of the same top level draws the same mismatch and reads each path's
       offset through buffer, cell and read inverter over the 16 rows. Its offsets do not
       follow the running circuit's (correlation −0.26 to 0.45 in four samples), so the
       trim bench kept the old figure until the transient block run of row 30 replaced
       the DC one, and the DC bench is retired.
     - the DC offset bench on trim runs, since retired; row 30
   * - 30
     - The model still takes no offset from a block. Its only offsets are the whole
       circuit's own, and the DC block bench missed the running offsets, which come from
       switching.
     - high
     - Beside segment 3 the trim bench runs a transient block deck of bias, input buffer,
       clock generator, sampler bank and read-bus loads, which the top level instantiates
       first in that order, so both decks draw the same mismatch. It reads each path's
       written level and the carrier at the write buses and each read-bus load's offset,
       and the model turns them into the pre-trim Fs/8 spur. Five threshold shifts are
       printed from both decks and must agree.
     - model_agreement, three samples; tests/test_bankrun.py
   * - 31
     - At ff, 1.7 V and 85 °C the smoke SNDR was 27.8 dB with the extracted bank, from a
       slow transient in the first 100 ns after the tone reaches the output.
     - high
     - Mended. Probes found every storage cell at VDD after reset until its row was first
       written; the cells leaked into the floating write bus through their off write
       switches. The pointer logic now selects every write row in reset and the clock
       generator holds every buffer on, so every cell starts at the bus level: 39.90 dB at
       ff_hot_low. A shared tail for the output amplifier was tried first and not kept.
       The crossing keeps a project row in a configuration of its own.
     - crossing_sndr in signoff/crossing.toml, in CI; design notes, "Crossing at ff, 1.7 V
       and 85 °C: cells that start at VDD"
   * - 32
     - On a fresh machine ``make sim`` stopped with "No module named 'scipy'", because only
       .ci/run installed the Python packages, and .ci/run did more than the README's test
       command.
     - medium
     - ``make sim``, ``make test`` and ``make smoke`` install the packages that
       pyproject.toml names, and .ci/run checks the tools and runs ``make test``.
     - fresh clone with an empty HOME
   * - 33
     - The crossed corners had a runner of their own, and a bank block script read its
       model header from an earlier run instead of the one signoff gives.
     - medium
     - The crossings are corners of crossed/delayline.toml, outside signoff/, and ``make
       crossed`` runs ``signoff sim`` there. The bank block run is part of the trim bench
       and takes $SIGNOFF_HEADER. Both scripts are retired.
     - make crossed; trim bench
   * - 34
     - A bank-only block deck leaves out the read-bus load of each path, whose offset
       reaches every sample of its path one to one, so the model would miss the spur by
       more than 3 dB in a third of samples.
     - high
     - The read-bus loads are a block of their own (read_load), placed right after the
       bank in the top level and in the block deck. The model adds each path's load
       offset to its read-bus offset and prints the spur with and without that term.
     - model_agreement with and without the load term, three samples
   * - 35
     - CI did not close on the plan's numbers: about 48,000 CPU seconds, 101 minutes of
       eight busy cores, before any block run or crossing row.
     - high
     - The bank block runs fill the cores that segment 3 leaves idle, the crossing row
       runs beside the trim chain, and the README gives each bench's CPU seconds. The
       clean-clone run of commit 2f6ee5d took 92 minutes; that of commit c5c85ba, with
       the same devices, took 108 minutes, with slower trim samples and the settling and
       crosspath runs started later.
     - clean-clone CI time and CPU seconds in the README
   * - 36
     - Seventeen multi-finger devices had m but no mult, so each drew the mismatch of a
       single finger (the output amplifier, the input followers and their sinks, and
       eleven bias mirrors).
     - high
     - Every multi-finger device carries mult equal to its m. The trim bench prints each
       sample's output mean and fitted step.
     - trim bench, three samples
   * - 37
     - With device bypass a whole-circuit run could start false twice and run without
       bypass, about 40 % slower, so one trim sample ran past its time limit.
     - medium
     - Every whole-circuit run solves its operating point without bypass, pauses after
       five points, turns bypass back on and resumes. The checked start stays, with a
       longer Newton solve and then source stepping as its restarts.
     - 54 decks at tt, ss_cold and ff_hot: 11 started false before, 0 after; design
       notes, "Operating point solved without device bypass"
   * - 38
     - The documents called the latency fixed and did not say that it is timed near the end
       of each hold, at 46.875 MHz.
     - low
     - Both now say where and at which frequency it is timed.
     - delay bench
