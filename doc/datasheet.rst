sugarcap_delayline datasheet
============================

sugarcap_delayline delays a 10 to 150 MHz differential IF signal by code × 20 ns (code 1 to
16) plus a latency of about 1.5 ns at 46.875 MHz. It is meant for the IF path of a
full-duplex repeater chip in SKY130 at 1.8 V, where it holds the transmit echo off the
receiver. The delay is set by counting 20 ns frames of the 400 MHz clock, so it does not
drift with process, supply or temperature.

Design
------

The line is a time-interleaved, three-stage switched-capacitor delay at 400 MS/s. A
pseudo-differential source follower drives eight transmission-gate samplers with 500 fF hold
capacitors. A switched-inverter buffer reads each sampler and writes the sample into one of
the 16 capacitor cells of its path, over a window at least six times the 1.25 ns track phase.
Tri-state inverters read the cells back, and stage-3 switches take each path in turn onto an
AC-coupled common-source amplifier that drives the 1 pF next stage. A pointer in synthesised
logic picks the cell to write and the cell to read, code − 1 frames apart.

::

   INP/INN -> AC coupling -> source followers -> 8 samplers -> 8 buffers + trim DACs
                                                    ^ P0..P7        | write buses
   CLKP/CLKN -> token ring -> phases ---------------+               v
                    |                           8 x 16 cells, tri-state read
                    +-> CKL -> pointer logic -> row latches A, B -> row lines
                                                                    | read buses
                                              8 stage-3 switches <--+
                                                  -> AC coupling -> CS amplifiers -> OUTP/OUTN

Each buffer has a 7-bit offset trim (sign and six magnitude bits, 0.5 mV input-referred
steps), a steering current DAC whose sinks always conduct. You set the codes from a trim run
with the input shorted (doc/trim.rst).

Ports
-----

============================== ========= =========================================================
Port                           Direction Description
============================== ========= =========================================================
VDD, VSS                       supply    1.8 V (1.7 to 1.9 V)
INP, INN                       input     100 mV peak differential from a 100 Ω differential
                                         source, AC coupled on chip
OUTP, OUTN                     output    differential zero-order-hold output, 1 pF a side
CLKP, CLKN                     input     complementary 400 MHz clock
RSTN                           input     active-low reset of the clock ring and the pointer logic
IREF                           input     10 µA sunk from the host
TRIMk_0 to TRIMk_6, k = 0 to 7 input     offset trim of path k, bit 6 the sign
DELAY[3:0]                     input     code − 1, taken at the next CKL edge (pointer logic)
VALID                          output    high once the rows read hold written samples
============================== ========= =========================================================

Operating conditions
--------------------

=========================== ================================================
Condition                   Range
=========================== ================================================
Supply                      1.7 to 1.9 V
Temperature                 −40 to 85 °C
Process corners, signed off tt at 1.8 V and 27 °C, ss at 1.7 V and −40 °C,
                            ff at 1.9 V and 85 °C, with mismatch at tt
Input band                  10 to 150 MHz
Sample rate                 400 MS/s
Code                        1 to 16
=========================== ================================================

A code change is taken at the next CKL edge and reaches the output about 1.5 frames later.
While RSTN is low, every write row is selected and every buffer is on, so every cell of the
store takes the bus level. Hold RSTN low until the bias has settled, and for at least 100 ns:
a buffer loaded by its 16 cells has a time constant of about 18 ns at ss_cold (16 times its
1.1 ns with one cell, an estimate, not simulated). The benches start in reset at the
operating point, where the cells already sit at the bus level. After reset, VALID rises at
the third CKL edge and the first valid output follows one frame later.

Performance
-----------

The figures come from the clean-clone CI run of commit c5c85ba; the clean-clone CI run of
commit 2f6ee5d, with the same devices, gave them again at the digits shown. Whole-circuit
figures use the extracted sampler bank and the schematics of the other blocks, without
mismatch at the three corners and with three mismatch samples at tt. Limits are the
specification's.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Delay error at code 8 (ns)
     - ±0.5
     - 0.011
     - −0.009
     - 0.018
   * - Delay error at code 16 (ns)
     - ±0.5
     - 0.011
     - −0.011
     - 0.008
   * - Latency beyond code × 20 ns (ns)
     - at most 10
     - 1.49
     - 1.60
     - 1.46
   * - SNDR, 46.875 MHz, code 1 (dB)
     - at least 30
     - 40.8
     - 39.8
     - 41.8
   * - HD3, 46.875 MHz (dBc)
     - at most −42
     - −48.2
     - −48.0
     - −50.1
   * - Gain at 146.875 MHz re 21.875 MHz (dB)
     - at least −5
     - −3.25
     - −4.06
     - −2.94
   * - Gain change, code 1 to 16, 96.875 MHz (dB)
     - ±0.5
     -
     -
     - −0.123
   * - Input-referred noise, DC to 200 MHz, 85 °C (µV)
     - at most 500
     - 432
     - 441
     - 442
   * - Supply power (mW)
     - at most 20
     - 15.87
     -
     -

The latency is timed at the instant each held output sample is read, 0.5 ns after the clock
edge that ends its slot, near the end of its 2.5 ns hold. The continuous output that the next
stage receives is earlier by up to half a hold, and the phase lead of the coupling capacitors
shortens the latency toward the low end of the band.

With mismatch at tt (three samples):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Samples 1, 2, 3
   * - Fs/8 spur before trim, 21.875 MHz (dBc)
     - printed
     - −27.4, −22.2, −19.7
   * - Fs/8 spur after trim, 21.875 MHz (dBc)
     - at most −50
     - −54.1, −48.3, −48.4
   * - SFDR after trim, 46.875 MHz (dB)
     - at least 50
     - 36.7, 37.0, 37.1

The spur after trim misses −50 dBc in samples 2 and 3, and the SFDR after trim misses 50 dB
in every sample. At ff, 1.7 V, 85 °C and fast passives, a crossing inside the specified
range, the short run's SNDR is 39.9 dB (signoff/crossing.toml, same CI run). The README
lists every row with its status, and signoff/pending gives the reason for each row not met.

.. image:: img/delay_against_code.png

.. image:: img/gain_against_frequency.png

.. image:: img/trim_spectra_tt.png

Noise
-----

The noise figure is an estimate from .noise of the track, write and read phases of one path
with every switch held, at 85 °C, plus the kT/C of the two sampling stages, because ngspice
has no periodic noise analysis. Each stage is referred to the input through the mid-band
gain up to its output, and the read and output stages also through the sinc of the hold.

.. list-table::
   :header-rows: 1

   * - Contribution (µV rms)
     - tt
     - ss_cold
     - ff_hot
   * - Input bias resistors
     - 71
     - 67
     - 75
   * - Stage 1
     - 56
     - 56
     - 57
   * - Stage 2
     - 151
     - 159
     - 148
   * - Output amplifier and gate resistors
     - 183
     - 180
     - 195
   * - Read and stage 3
     - 265
     - 287
     - 254
   * - KT/C stage 1
     - 154
     - 143
     - 169
   * - KT/C stage 2
     - 168
     - 162
     - 183
   * - Total
     - 432
     - 441
     - 442

Model
-----

The behavioural model takes its parameters from block runs that the model bench makes at
each corner (``signoff sim signoff/delayline.toml model --corner tt``), on the extracted
sampler bank and the schematics of the other blocks. The sampler bandwidth is the track time
constant of path 0 from the 50 Ω source through the input follower, taken as one pole. The
output bandwidth is the −3 dB point of the output amplifier driven from the sum nodes through
the recombiner, with 1 pF a side. The hold leakage is the difference between the leak
currents of a storage cell held at Vm plus and minus 50 mV, averaged over 16 frames at 85 °C
with the write switches off. The jitter is the edge noise of the phase NAND and driver from
.noise at their threshold, integrated from slew/(2π²·VDD) to 99 GHz and divided by the slew
of the falling phase edge. It is an estimate, because ngspice has no periodic noise analysis.
The figures below, the model's and the transistors', come from the CI run named under
Performance.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Sampler bandwidth (MHz)
     - 735
     - 592
     - 891
   * - Output bandwidth (MHz)
     - 675
     - 542
     - 867
   * - Hold leakage that follows the held level, 85 °C (fA)
     - 0.14
     - 0.18
     - 0.19
   * - Phase edge jitter (fs rms)
     - 168
     - 38
     - 206
   * - Gain at 146.875 MHz re 21.875 MHz, model (dB)
     - −2.34
     - −2.53
     - −2.21
   * - Gain at 146.875 MHz re 21.875 MHz, transistors (dB)
     - −3.25
     - −4.06
     - −2.94
   * - Gain change, code 1 to 16, model (dB)
     - 0.000
     - 0.000
     - 0.000
   * - Gain change, code 1 to 16, transistors (dB)
     -
     -
     - −0.123
   * - Jitter-limited SNR at 146.875 MHz, model (dB)
     - 76.2
     - 89.2
     - 74.4
   * - SNDR of the delayed 46.875 MHz tone, transistors (dB)
     - 40.8
     - 39.8
     - 41.8

The model's flatness is 0.7 to 1.5 dB less steep than the transistors', because the model
holds only the hold and two poles and leaves out the settling of the later stages. Each held
node leaks about 1.26 pA, almost all of it junction leakage that does not depend on the held
level, so the model gives no gain change from code 1 to 16, and the −0.123 dB that the
transistors give at ff_hot comes from another cause. The jitter-limited SNR is 84 to 99 dB
at 46.875 MHz, far above the SNDR of the delayed tone, so jitter does not limit the line.

Power and area
--------------

The line draws 15.87 mW from 1.8 V at tt with a 46.875 MHz tone (smoke bench). The
benches do not separate the supply current by block. The drawn sampler bank covers
325,460 µm², and the pointer logic 2,402 µm² of cells in a 6,316 µm² die on sky130hd. The
other blocks are not drawn yet.

.. image:: sampler_bank_layout.png

Using the trim
--------------

Run the trim procedure once at power-up with the input shorted: read each path's offset
over 128 samples at zero codes, read the step from two frames at ±16, set the first codes,
read the residue and set the final codes (doc/trim.rst). A code is clipped at ±63.

Changes from the reference design
---------------------------------

The technique comes from a 0.2 to 2 GHz time-interleaved multistage switched-capacitor
delay element in 45 nm SOI (IEEE Journal of Solid-State Circuits, vol. 58, no. 8, 2023).
Three things were changed for this process and this use:

* The line samples at 400 MS/s, because its band ends at 150 MHz and bulk SKY130 switches
  and inverters are far slower than 45 nm SOI ones.
* It has no 50 Ω LNA and no 50 Ω output buffer, because it sits on chip between an IF stage
  that drives it through 100 Ω and a 1 pF next stage.
* Each path has a 7-bit offset trim, because bulk inverters mismatch more than SOI ones and
  the untrimmed path offsets set an Fs/8 spur near −25 dBc.
