Pointer logic
=============

The pointer logic (``delay_control``) selects the rows of the 16-row
capacitor store. It is clocked by CKL, the 50 MHz phase of the clock ring,
which rises 5 ns into every 20 ns frame. On every rising CKL edge it advances
the write pointer w (modulo 16) and presents the write row W = one-hot(w) and
the read row R = one-hot(w - DELAY), where DELAY is the code less one. A
sample written in one frame therefore leaves the line code frames later.

A saturating frame counter counts the edges since reset release. VALID is
high once that count, including the current edge, exceeds DELAY, which means
the read row has been written since reset. While VALID is low, R is all
zeros. DELAY is sampled on the rising edge, so you can change the code at any
time outside the edge, and the new code applies from the next frame.

Every output comes straight from a flop, so W, R and VALID change once,
shortly after the edge. The row latches take them from 10 ns into the frame
until 1.25 ns into the next, so the clock-to-output delay must stay under
5 ns (Delay line architecture, section Timing).

Reset
-----

RSTN is asserted asynchronously. It sets every bit of W and clears R and
VALID at once. With every write row selected in reset, and the clock
generator holding every buffer on, the buffers bring every cell of the store to
the bus level, so no cell starts at a rail (design notes, "Crossing at ff,
1.7 V and 85 °C: cells that start at VDD"). The release passes through two
flops on CKL. The clock ring is held while RSTN is low, so CKL starts only
after release. W stays all ones through the first two CKL edges, which clear
the synchroniser, the third writes row 0, and VALID rises on edge code + 2.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - ``clk``
     - input
     - 1
     - CKL, rising 5 ns into every frame
   * - ``rst_n``
     - input
     - 1
     - RSTN, active low
   * - ``delay``
     - input
     - 4
     - DELAY, the code less one (0 to 15)
   * - ``write_row``
     - output
     - 16
     - W, one-hot write row, all ones in reset
   * - ``read_row``
     - output
     - 16
     - R, one-hot read row, zero while VALID is low
   * - ``valid``
     - output
     - 1
     - VALID, the read row holds a sample taken since reset

Co-simulation in ngspice
------------------------

The whole-circuit decks run the RTL in ngspice through d_cosim and Icarus.
``rtl/delay_control_cosim.sv`` wraps the logic for the bridge, and
``circuit/pointer_logic.spice`` holds the subcircuit with its bridges. Include
it in a deck under ``benches/`` with::

   .include ../circuit/pointer_logic.spice

and instantiate it with its ports in this order::

   xlogic CKL RSTN D0 D1 D2 D3
   + W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15
   + R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15
   + VALID VDD VSS pointer_logic

.. list-table::
   :header-rows: 1

   * - Wrapper port
     - Bits
     - Signal
   * - ``din``
     - 0, 1, 5:2
     - CKL, RSTN, DELAY[3:0]
   * - ``dout``
     - 15:0, 31:16
     - W, R
   * - ``valid``
     - 1
     - VALID

The bridge takes the ports in the order in which they are declared, and
each vector MSB first. VALID has a port of its own because the Icarus bridge
here hangs on the first change of an output wider than 32 bits.

The inputs are sampled at half of the ``vdd`` parameter. The low and high
thresholds are equal on purpose: between unequal thresholds the input is
unknown, and the RTL sees 0 to X and X to 1 as two rising edges. The input
bridge delay of 1 ns stands for the clock tree and clock-to-output of the
routed block (1.98 ns at the slow corner and 0.66 ns at the fast one). The
outputs rise and fall in 100 ps to the ``vdd`` parameter, not to the VDD
port, so a deck that ramps its supply sees full-swing rows from the start.

Note the following before you use the subcircuit:

* Build ``build/delay_control.vvp`` first, with ``make rtl``,
  ``bash scripts/logic_bench.sh`` or::

     iverilog -g2012 -o build/delay_control.vvp rtl/delay_control.sv rtl/delay_control_cosim.sv

  Without it, ngspice prints ``Unable to open input file`` and then hangs
  until the bench times out.
* The model names ``$ROOT/build/delay_control.vvp``. signoff replaces
  ``$ROOT`` in decks and in the files that they include, but plain ngspice
  does not.
* ngspice lowercases the path in ``sim_args``, so the project must sit in a
  folder whose path has no capital letters.
* The Icarus bridge starts once in an ngspice process. After ``reset``, for
  example with ``alterparam``, a second ``tran`` leaves the outputs at zero
  with only a warning (``mismatched XSPICE/co-simulator input counts``).
  Rerun ngspice instead.

The check deck ``tests/cases/cosim_check.sp`` shows the subcircuit at work in
plain ngspice. It defines the model itself, with a path from the project's
root, ahead of the ``.include``, because ngspice keeps the first definition
of a model. It releases RSTN, starts CKL with 100 ps edges, runs code 16,
then code 3 and code 1, and compares W, R and VALID with the expected values
10 ns after every edge for 44 frames. It also checks that W0 reaches the
supply and measures the delay from CKL to W1 at the fourth edge, the first
row to rise after release. It exits with 1 on any mismatch. It reads 1.155 ns
against its 1.06 ns, before and after every write row was selected in reset,
and that miss is listed in signoff/pending. Run it from the project's root,
once for each supply::

   ngspice -b -D supply=1.7 tests/cases/cosim_check.sp

Benches
-------

Two command benches cover the logic. signoff runs both without corners::

   signoff sim signoff/delayline.toml logic
   signoff sim signoff/delayline.toml flow

``scripts/logic_bench.sh`` compiles the logic with ``iverilog -g2012``, also
builds ``build/delay_control.vvp``, and runs two testbenches in Icarus. It
prints ``failures`` and ``reset_unknowns``, and exits non-zero on a compile
or run error or a missing summary line.

* ``tests/logic/delay_control_tb.sv`` compares the logic with a reference
  model. It writes a random sample into a modelled store at the row that W
  selects and checks that the row that R selects returns the sample written
  code - 1 frames earlier. It also checks W, R and VALID against the model
  in every frame, checks that every output moves only within 5 ns of an edge,
  and covers every code from reset, code sweeps, random codes and code
  changes, and resets at random times with the ring stopped or running. Its
  seed is fixed.
* ``tests/logic/reset_tb.sv`` counts output bits that are X or Z, every
  nanosecond during reset and once in every frame after release. It covers
  reset from time zero with CKL stopped, reset while CKL is high, and reset
  with CKL running.

``bash scripts/logic_bench.sh --self-test`` also applies nine mutations to a
copy of the RTL (read pointer sign, early VALID, short frame count, one
synchroniser flop, late write row, falling edge, and three missing resets)
and requires the benches to catch each of them. It then requires that a
missing or garbled summary line, a missing log and a missing or broken RTL
file stop the bench. ``bash scripts/logic_bench.sh --netlist FILE`` runs both
testbenches on a netlist from the flow with the PDK's cell models and 50 ps
for every cell.

``scripts/flow.sh`` runs the stock OpenROAD flow on sky130hd from
``flow/config.mk`` and ``flow/constraint.sdc``, working in ``build/flow``. It
repairs at the slow corner (ss, -40 C, 1.60 V) and the fast corner (ff,
-40 C, 1.95 V). It then loads the routed block with its extracted parasitics
and the project's constraints in a new OpenROAD session, and times each
corner with a 5% derate. It prints the worst setup or hold slack at each
corner (recovery and removal included), the routing DRC violations plus slew,
capacitance, antenna, constraint and placement violations, and the cell
count and area. It exits non-zero if the flow fails or a figure is missing.
``NUM_CORES`` sets the cores (2 unless set), and a run takes about
1.5 minutes.

The constraints clock CKL at 20 ns with 0.1 ns of uncertainty. Inputs arrive
0 to 5 ns after the edge, and every output carries a 15 ns output delay and
a 20 fF load, so a clock-to-output delay over 4.9 ns fails. The removal check
from RSTN is waived, because RSTN is released while CKL is stopped and the
two flops resynchronise it.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Command
   * - ``failures``
     - 0 of 28,758 checks
     - ``bash scripts/logic_bench.sh``
   * - ``reset_unknowns``
     - 0 in 330 samples of 33 bits
     - ``bash scripts/logic_bench.sh``
   * - Mutations caught
     - 9 of 9, and 6 of 6 bad inputs refused
     - ``bash scripts/logic_bench.sh --self-test``
   * - Routed netlist
     - 0 failures, 0 unknown bits
     - ``bash scripts/logic_bench.sh --netlist build/flow/results/sky130hd/delay_control/base/6_final.v``
   * - Co-simulation mismatches
     - 0 at 1.7, 1.8 and 1.9 V, with W0 reaching the supply
     - ``ngspice -b -D supply=1.8 tests/cases/cosim_check.sp``
   * - CKL to W0 in co-simulation
     - 1.065 ns
     - ``ngspice -b -D supply=1.8 tests/cases/cosim_check.sp``
   * - ``slow_slack_ns``
     - 0.308 ns (removal of the internal reset), setup 2.921 ns
     - ``bash scripts/flow.sh``
   * - ``fast_slack_ns``
     - 0.098 ns (removal of the internal reset), setup 4.245 ns
     - ``bash scripts/flow.sh``
   * - ``violations``
     - 0
     - ``bash scripts/flow.sh``
   * - ``cell_count``
     - 184 (44 flops, 38 port buffers, 5 clock buffers)
     - ``bash scripts/flow.sh``
   * - ``cell_area_um2``
     - 2337.2 µm²
     - ``bash scripts/flow.sh``
   * - ``die_area_um2``
     - 6247.3 µm² (79.04 µm square)
     - ``bash scripts/flow.sh``

The count is above the estimate of about 100 cells, because all 33 outputs
are registered and the flow buffers every port. The co-simulation check
deck is not run by signoff, so it must be rerun by hand after a change to
the subcircuit or the wrapper.
