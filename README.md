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
simulated with junction areas and estimated wire loads. The circuit of this commit is the
first cut's: a steering trim DAC and a 2 mA output amplifier were built and run in CI, but
are held back because that run moved the gain change from code 1 to 16 to 0.60 dB at
ff_hot (design notes, section "Held back", which also lists that run's figures). Limits are
the specification's, except the rows marked as the project's own. The Run column names the
run that made each figure:

- A: `signoff sim` of commit 92c65c0 on 2026-12-20, this circuit and these benches (the trim
  bench then ran five runs and a common step, sample 1 only)
- B: `signoff sim` of this commit on 2026-12-20
- C: the clean-clone `.ci/run` of commit c7e3e99 on 2026-12-20, for the blocks that it
  shares with this commit (pointer logic and clock generator)
- L: the clean-clone CI of the first landing on 2026-12-19, whose benches switched their
  tones on abruptly

| Row | Limit | tt | ss_cold | ff_hot | Status | Run |
|---|---|---|---|---|---|---|
| Delay at code 8, error (ns) | ±0.5 | −0.004 | −0.020 | 0.020 | met | A, L, L |
| Delay at code 16, error (ns) | ±0.5 | 0.000 | −0.016 | −0.007 | met | A, L, L |
| Latency, code-1 delay less 20 ns (ns) | ≤ 10 | 1.45 | 1.55 | 1.40 | met | A, L, L |
| SNDR of the delayed 46.875 MHz tone (dB) | ≥ 30 | 35.4 | 34.2 | 31.9 | met | A, L, L |
| SNDR, short run (dB) | ≥ 30 | 35.7 | | | met | B |
| HD3 at 46.875 MHz (dBc) | ≤ −42 | −46.6 | −51.6 | −50.3 | met | A, L, L |
| Gain at 146.875 MHz relative to 21.875 MHz (dB) | ≥ −5 | −3.31 | −4.08 | −3.27 | met | L |
| Gain change, code 1 to 16, 96.875 MHz (dB) | ±0.5 | | | 0.20 | met | A |
| Same, stretch (dB) | ±0.2 | | | 0.199 | met, stretch | A |
| Fs/8 spur after trim, 21.875 MHz (dBc) | ≤ −50 | −40.1 (sample 1) | | | pending | A |
| Fs/8 spur before trim (dBc) | printed | −24.2 (sample 1) | | | printed | A |
| Model less transistor Fs/8 spur before trim (dB) | ±3 | 0.26 (sample 1) | | | met | A |
| SFDR at 46.875 MHz after trim (dB) | ≥ 50, stretch | 35.5 (sample 1) | | | unmet, stretch | A |
| Input-referred noise, DC to 200 MHz, 85 °C (µV) | ≤ 500 | | | | pending: no bench yet | |
| Supply power (mW) | ≤ 20 | 14.04 | | | met | B |
| Common-mode loop phase margin (deg) | ≥ 45 | 88.6 | 88.6 | 90.5 | met | B, L, L |
| Bias settling after the supply ramp (ns) | ≤ 1000 | 260 | 350 | 248 | met | B, L, L |
| Failed checks of the logic testbench | 0 | 0 | | | met | C |
| Unknown outputs after reset | 0 | 0 | | | met | C |
| Worst slack, slow corner, 5 % derate (ns) | ≥ 0 | 0.308 | | | met | C |
| Worst slack, fast corner, 5 % derate (ns) | ≥ 0 | 0.098 | | | met | C |
| Routing and DRC violations | 0 | 0 | | | met | C |
| SNDR of the trimmed 21.875 MHz tone under mismatch (dB), project | ≥ 30 | 24.4 (sample 1) | | | pending | A |
| Draw comparison misses, project, stretch | 0 | 0 (sample 1) | | | printed | A |
| Code-16 output onset error (ns), project | ±5 | | | 0.18 | met | A |
| Largest path error, filled rows, 35.9375 MHz (%), project | ≤ 1 | | 0.94 | | met | B |
| Token count error after a reset release at any clock phase, project | ≤ 0.25 | 0.004 | 0.011 | 0.002 | met | C |

With the first DAC the trim of sample 1 took the Fs/8 spur from −24.2 to −40.1 dBc with a
common step; the steps of the eight paths were 15 % apart, which is why the trim now divides
each offset by its path's own step. A tone moved the path means by up to 1.7 mV against
the shorted input, within the draw tolerance of 2.7 mV. The per-cell read inverter offsets
repeat every 128 samples, which the per-path trim cannot remove, and hold the SNDR of the
trimmed tone to about 24 dB under mismatch.

The flow rows come from the pointer logic alone: 184 cells, 2,337 µm² of cells in a
6,247 µm² die on sky130hd.

![Delayed tone at code 1](doc/img/delay_onset_tt.png)

![Output spectrum at code 1](doc/img/spectrum_tt.png)

The plots come from the first landing's delay bench at tt (schematic, tone switched on
abruptly) through `python3 -m scripts.plot_datasheet RUN_FOLDER doc/img`.

## Layout

The sampler bank is the drawn core. layout/sampler_bank.tcl draws it in Magic from the kit's
device generators: one unit path placed eight times in the order 0 4 2 6 7 3 5 1 from the
top, so that the two row-clock groups share their centroid, each path's P and N hold
capacitors side by side between two dummies, a guard ring round every device, and the
paths' own ports on the right edge with the shared nets on metal4 spines pinned at the top.
The first cut is loose, 407 by 772 µm (313,994 µm²). signoff/sampler_bank.toml checks its
DRC (the KLayout deck and Magic's full rules), its LVS and the slowest track time constant of
the extracted bank from a 50 Ω source (project row track_tau, at most 0.25 ns). The binding
rows still simulate the schematic bank. A CI run with the extracted bank in every
whole-circuit bench (parallel fingers merged and couplings under 1 fF grounded at both ends,
`make extract`, because Magic's full netlist made each run about 25 % slower) missed the
delay row at ss_cold with 20.4 dB of SNDR, and the cause is not found yet (design notes,
"Extracted bank fails the delay row at ss_cold").

![Sampler bank layout](doc/sampler_bank_layout.png)

The plot comes from `$PYTHON_EXE scripts/plot_layout.py` on the GDS that `make layout` writes.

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
OpenROAD with the flow scripts in `$FLOW_HOME`, Magic, Netgen and KLayout, the SKY130 kit in `$PDK_ROOT`, Python 3 with
numpy and scipy, and `signoff`, the project's sign-off command. On a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | builds the pointer logic and the extracted bank and runs the delay bench at tt; prints the delay errors at codes 8 and 16, the latency, SNDR and HD3 (about 35 minutes) |
| `make test` | what CI runs: the Python tests, then `signoff run` on signoff/delayline.toml and, beside it, on signoff/sampler_bank.toml |
| `make smoke` | the short whole-circuit run at tt (about 15 minutes) |
| `make layout` | draws the sampler bank in Magic (build/layout/sampler_bank.gds) |
| `make extract` | extracts the drawn bank and merges its fingers for the whole-circuit benches |
| `make crossed` | each block's shortest bench at seven crossed corners, outside CI (about 90 minutes) |

`signoff run` ends with its verdict on the last line. Only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each with its
reason; CI prints that list. `.ci/run` installs the Python packages, builds from source and
runs `make test`.

## Simulation rate and CI time

The whole circuit has 2,821 MOSFET instances, under the 3,500 of the plan. The kit's
transistor model adds five internal nodes to every device, so the circuit has about 15,700
equations, and 70 % of the time goes into loading the devices. A whole-circuit run holds
about 1.8 GB (2.0 GB with the held-back DAC) and costs about 3.5 CPU seconds per simulated
nanosecond alone on the machine, and 4 to 4.5 with every core busy. The KLU solver (set in
benches/harness.sp) and device bypass (`[spice] options` in signoff/delayline.toml) are used.
XSPICE's transient tolerance stays at 1: raising it moved the trim path offsets by 0.5 mV and
the smoke SNDR by 0.8 dB in side-by-side runs (design notes, "Transient tolerance
kept at 1").

No whole `.ci/run` was made of this commit. The clean-clone run of commit c7e3e99, with the
held-back DAC and its cross-path bench at three corners at reltol 1e-4, took 119 minutes
(7,166 s) on 8 cores, a minute short of the 120-minute limit of a landing, with two other simulations beside it for its first 11 minutes: 109 minutes in the
spec group and 11 in the faults, whose stage-3 fault reran the smoke bench. It ended
SIGNOFF FAIL on the gain change that the held-back circuit moved and on the pending row of
stage2_settling, which that circuit met. This commit has a lighter circuit, no cross-path
bench, and a circuit fault that reruns the reset sweep of the clock generator instead of the
smoke bench, so it should take less; the 75-minute target is not met.

| Bench | Runs | Simulated time a run (ns) | Seconds a run, c7e3e99 |
|---|---|---|---|
| trim | 3 samples of 4 runs | 505, 425, 425, 525 | 5,357 to 5,485 a sample; ngspice 7,802 to 7,929 CPU s a sample |
| delay | 3 corners | 615 | 3,264 to 3,328 |
| codegain | ff_hot | 562 | 2,627 |
| settling | ss_cold | 562 | 2,656 |
| flatness | 3 corners | 268 | 1,385 to 1,427 |
| smoke | tt | 172 | 1,029 |
| crosspath (held back) | 3 corners | 432, sampler bank block | 1,159 to 1,696 |
| resetsweep | 3 corners | 430, clock generator | 153 to 197 |
| flow | 1 | | 196 |
| cmloop, startup, logic | 3, 3, 1 | | under 5 each |
| faults (stage-3 swap on the smoke bench, early VALID) | 2 | 172 | 643 in all |

The seconds are wall-clock seconds of each run with up to ten runs on the eight cores, and
the trim bench also prints the CPU time of its ngspice runs. The trim bench is the longest
chain: each sample runs two steps of two whole-circuit runs (505 and 425 ns, then 425 and
525 ns), and the three samples take about half of the CPU time of a CI run. A later session
on a machine of 2 cores would need about four times as long, far over the limit.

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
| tests/faults/two_tokens.patch | ring flip-flop 4 set in reset like the first stage, so two tokens circulate | reset_release | token error 1.007 at tt (`signoff sim` of a patched copy, schematic) |
| tests/faults/early_valid.patch | VALID one frame early in the pointer logic | logic_bench | 138 failed checks (`bash scripts/logic_bench.sh`) |
| tests/faults/spine_via.patch | the via3 at each spine tap of the bank layout left out, so the paths' shared nets lose their pins | lvs of signoff/sampler_bank.toml | LVS fails on shorted ports (`signoff run signoff/sampler_bank.toml`, fault run) |

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | faults found in the plan, with their fixes and the runs that cover them |
| doc/design_notes.rst | design failures met while building, with cause and fix, and the front-end figures |
| doc/logic.rst | the pointer logic, its testbenches and its flow |
| doc/trim.rst | the offset trim procedure and its bench |
