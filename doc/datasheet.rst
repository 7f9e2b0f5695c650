sugarcap_delayline datasheet
============================

sugarcap_delayline delays a 10 to 150 MHz differential IF signal by code × 20 ns (code 1 to
16) plus a fixed latency of about 1.5 ns. It is meant for the IF path of a full-duplex
repeater chip in SKY130 at 1.8 V, where it holds the transmit echo off the receiver. The delay
is set by counting 20 ns frames of the 400 MHz clock, so it does not drift with process,
supply or temperature.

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
After reset, VALID rises at the third CKL edge and the first valid output follows one frame
later.
