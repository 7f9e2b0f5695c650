# sugarcap_delayline

sugarcap_delayline is a programmable true-time delay for the IF path of a full-duplex repeater
chip, in SKY130 at 1.8 V. It delays a 10 to 150 MHz differential signal by code × 20 ns
(code 1 to 16) plus a small fixed latency, so that the transmit echo is held off the receiver
until the near reflections have passed. The delay is set only by counting 20 ns frames, so it
does not drift with process, supply or temperature.

The line is a time-interleaved, three-stage switched-capacitor delay at 400 MS/s. A
pseudo-differential source follower drives eight transmission-gate samplers. Each sampler is
read by a switched-inverter buffer that writes its sample into one of 16 capacitor cells of
its path over a window at least six times the 1.25 ns track phase (time-expanded stage-2
transfer). Tri-state inverters read the cells back, and stage-3 switches take each path in
turn onto an AC-coupled common-source amplifier that drives the 1 pF next stage.

```
 INP/INN -> AC coupling -> source followers -> 8 TG samplers (500 fF) -> 8 switched-inverter buffers + trim DAC
                                                   ^ P0..P7                 | write buses, EN0..EN7
 CLKP/CLKN -> token ring -> phases ----------------+                        v
                   |                        8 x 16 cells: write TG, 500 fF, tri-state read inverter
                   +-> CKL -> pointer logic (SystemVerilog) -> row latches A, B -> row lines
                                                                            | read buses, self-biased loads
                                                   8 stage-3 TGs (T0..T7) <-+
                                                          -> AC coupling -> CS amplifiers -> OUTP/OUTN (1 pF)
```

## Results

Every figure below is from the schematic, because no block is drawn yet. The schematics are
simulated with junction areas and estimated wire loads. The Run column names the bench. The
figures of the delay, smoke, flatness, codegain, cmloop, logic and flow benches come from
`signoff run signoff/delayline.toml` in a clean clone on 2026-12-19, of a commit whose
circuit differs from this one only in the trim DAC reference. That run was stopped in its
trim bench. The other figures come from `signoff sim signoff/delayline.toml BENCH --corner
CORNER` on this circuit. Limits are the specification's, except the last two rows, which are
the project's own.

| Row | Limit | tt | ss_cold | ff_hot | Status | Run |
|---|---|---|---|---|---|---|
| Delay at code 8, error (ns) | ±0.5 | 0.005 | −0.020 | 0.020 | met | delay |
| Delay at code 16, error (ns) | ±0.5 | 0.003 | −0.016 | −0.007 | met | delay |
| Latency, code-1 delay less 20 ns (ns) | ≤ 10 | 1.45 | 1.55 | 1.40 | met | delay |
| SNDR of the delayed 46.875 MHz tone (dB) | ≥ 30 | 33.8 | 34.2 | 31.9 | met | delay |
| SNDR, short run (dB) | ≥ 30 | 37.8 | | | met | smoke |
| HD3 at 46.875 MHz (dBc) | ≤ −42 | −47.1 | −51.6 | −50.3 | met | delay |
| Gain at 146.875 MHz relative to 21.875 MHz (dB) | ≥ −5 | −3.31 | −4.08 | −3.27 | met | flatness |
| Gain change, code 1 to 16, 96.875 MHz (dB) | ±0.5 | | | 0.32 | met | codegain |
| Same, stretch (dB) | ±0.2 | | | 0.32 | unmet, stretch | codegain |
| Fs/8 spur after trim, 21.875 MHz, worst of 3 samples (dBc) | ≤ −50 | −37.9 | | | pending | trim (signoff sim) |
| Fs/8 spur before trim, worst of 3 samples (dBc) | printed | −24.0 | | | printed | trim (signoff sim) |
| Model less transistor Fs/8 spur before trim, 3 samples (dB) | ±3 | 0.25, −0.40, −0.05 | | | met | trim (signoff sim) |
| SFDR at 46.875 MHz after trim, worst of 3 samples (dB) | ≥ 50, stretch | 27.3 | | | unmet, stretch | trim (signoff sim) |
| Input-referred noise, DC to 200 MHz, 85 °C (µV) | ≤ 500 | | | | pending: no bench yet | |
| Supply power (mW) | ≤ 20 | 14.07 | | | met | smoke |
| Common-mode loop phase margin (deg) | ≥ 45 | 88.6 | 88.6 | 90.5 | met | cmloop |
| Bias settling after the supply ramp (ns) | ≤ 1000 | 260 | 350 | 248 | met | startup (signoff sim) |
| Failed checks of the logic testbench | 0 | 0 | | | met | logic |
| Unknown outputs after reset | 0 | 0 | | | met | logic |
| Worst slack, slow corner, 5 % derate (ns) | ≥ 0 | 0.308 | | | met | flow |
| Worst slack, fast corner, 5 % derate (ns) | ≥ 0 | 0.098 | | | met | flow |
| Routing and DRC violations | 0 | 0 | | | met | flow |
| Token count error after a reset release at any clock phase | ≤ 0.25 | 0.004 | 0.011 | 0.002 | met | resetsweep (signoff sim) |
| Largest path error, filled rows, 48.4375 MHz (%) | ≤ 1 | | 2.54 | | pending | settling (signoff sim) |

The trim rows come from three fixed-seed mismatch samples at tt. Samples 2 and 3 stopped
at a draw check that has since been removed (see doc/design_notes.rst); their figures were
computed from their finished segments with the bench's own measurement functions. The trim takes the Fs/8
spur from about −24 dBc to about −40 dBc, short of the −50 dBc limit. Under mismatch the
SNDR of the trimmed 21.875 MHz tone is 21.4 to 25.0 dB: the per-cell read inverter offsets
repeat every 128 samples, which the per-path trim cannot remove (design review, row 7).

The flow rows come from the pointer logic alone: 184 cells, 2,337 µm² of cells in a
6,247 µm² die on sky130hd.

![Delayed tone at code 1](doc/img/delay_onset_tt.png)

![Output spectrum at code 1](doc/img/spectrum_tt.png)

The plots come from the delay bench at tt (`signoff sim signoff/delayline.toml delay --corner
tt`, schematic) through `python3 -m scripts.plot_datasheet RUN_FOLDER doc/img`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.7 to 1.9 V) |
| INP, INN | input | 100 mV peak differential from a 100 Ω differential source, AC coupled on chip |
| OUTP, OUTN | output | differential zero-order-hold output, each side loaded by 1 pF |
| CLKP, CLKN | input | complementary 400 MHz clock |
| RSTN | input | active-low reset of the clock ring and the pointer logic, retimed on chip |
| IREF | input | 10 µA bias current sunk from the host |
| TRIMk_0 to TRIMk_6, k = 0 to 7 | input | offset trim of path k: bit 6 is the sign, bits 5 to 0 the magnitude |
| ROW0 to ROW31 | input | write rows W (ROW0 to ROW15) and read rows R (ROW16 to ROW31) from the pointer logic, one-hot |
| CKL | output | 50 MHz phase that clocks the pointer logic, rising 5 ns into each frame |

The pointer logic (rtl/delay_control.sv) takes DELAY[3:0] = code − 1 and gives ROW and
VALID. In the benches it runs in Icarus through ngspice's d_cosim and reaches the array only
through the transistor row latches. A code change is taken at the next CKL edge and reaches
the output about 1.5 frames later.

## Running it

You need the tools of the `chip` machine: ngspice 45 with d_cosim, Icarus Verilog, Yosys,
OpenROAD with the flow scripts in `$FLOW_HOME`, the SKY130 kit in `$PDK_ROOT`, Python 3 with
numpy and scipy, and `signoff`, the project's sign-off command. On a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | builds the pointer logic and runs the delay bench at tt; prints the delay errors at codes 8 and 16, the latency, SNDR and HD3 (about 35 minutes) |
| `make test` | what CI runs: the Python tests, then `signoff run signoff/delayline.toml` |
| `make smoke` | the short whole-circuit run at tt (about 10 minutes) |

`signoff run` ends with its verdict on the last line. Only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each with its
reason; CI prints that list. `.ci/run` installs the Python packages, builds from source and
runs `make test`.

## Simulation rate and CI time

The whole circuit has 3,177 MOSFET instances, under the 3,500 of the plan. The kit's
transistor model adds five internal nodes to every device, so the circuit has about 15,700
equations, and 70 % of the time goes into loading the devices. A whole-circuit run holds
about 2.0 GB and costs about 3.5 to 5 CPU seconds per simulated nanosecond, more when all
eight cores are busy. The KLU solver (set in benches/harness.sp) and device bypass (`[spice]
options` in signoff/delayline.toml) are used. XSPICE's transient tolerance stays at 1: raising
it moved the trim path offsets by 0.5 mV and the smoke SNDR by 0.8 dB in side-by-side runs
(doc/design_notes.rst, "Transient tolerance kept at 1").

CI_TIME_PLACEHOLDER

## Changes from the reference design

The technique follows the 0.2 to 2 GHz time-interleaved multistage switched-capacitor delay
element in 45 nm SOI (IEEE Journal of Solid-State Circuits, vol. 58, no. 8, 2023). This
version differs in three ways.

- The sample rate is 400 MS/s instead of several GS/s, because the band ends at 150 MHz and
  bulk SKY130 switches and inverters are far slower than 45 nm SOI.
- There is no 50 Ω LNA at the input and no 50 Ω output buffer. The line sits on chip between
  an IF stage that drives it through 100 Ω and a next stage of 1 pF.
- Each path has a 7-bit offset trim of 0.5 mV steps at its buffer, because bulk inverters
  mismatch more than SOI ones and the path offsets would otherwise set an Fs/8 spur near
  -25 dBc.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, whose first lines say
that it is a deliberate test bug.

| Fault | Slip | Row it must fail | Seen in a copy |
|---|---|---|---|
| tests/faults/swapped_stage3_windows.patch | stage-3 windows of paths 1 and 2 wired to each other's switches | function_typical | smoke SNDR 8.4 dB at tt (`signoff sim`, schematic) |
| tests/faults/early_valid.patch | VALID one frame early in the pointer logic | logic_bench | 138 failed checks (`bash scripts/logic_bench.sh`) |

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | faults found in the plan, with their fixes and the runs that cover them |
| doc/design_notes.rst | design failures met while building, with cause and fix, and the front-end figures |
| doc/logic.rst | the pointer logic, its testbenches and its flow |
| doc/trim.rst | the offset trim procedure and its bench |
