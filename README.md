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

The circuit of this commit has the steering trim DAC and the first cut's 1.1 mA output
amplifier, and its binding rows simulate the schematic sampler bank with junction areas and
estimated wire loads. The bank is also drawn and extracted (see "Layout"), but a CI run with
the extraction in every whole-circuit bench missed two binding rows and two of the
project's rows at ss_cold, so the extraction is not yet in the binding rows. Limits are the specification's, except the rows marked as the
project's own. The Run column names the run that made each figure:

- E: the clean-clone `.ci/run` of commit 84ba89d on 2026-12-20, the same circuit with the
  merged extraction of the drawn bank in every whole-circuit bench (extracted layout)
- S: `signoff sim` runs of this circuit on 2026-12-20, schematic bank: smoke at tt (commit
  dbdc52c), codegain at ff_hot (the DAC of this commit applied to commit ff0d51a), and
  delay, flatness and settling at ss_cold and crosspath at three corners (commit ad3497e)
- C: the clean-clone `.ci/run` of commit c7e3e99 on 2026-12-20, this DAC with a 2 mA output
  amplifier, schematic bank

| Row | Limit | tt | ss_cold | ff_hot | Status | Run |
|---|---|---|---|---|---|---|
| Delay at code 8, error (ns) | ±0.5 | 0.009 | −0.023 | 0.016 | met | E |
| Delay at code 16, error (ns) | ±0.5 | 0.006 | −0.002 | 0.000 | met | E |
| Latency, code-1 delay less 20 ns (ns) | ≤ 10 | 1.48 | 1.65 | 1.45 | met | E |
| SNDR of the delayed 46.875 MHz tone (dB) | ≥ 30 | 39.3 | 36.8 (**20.4** extracted) | 39.4 | met; missed at ss_cold extracted | E, S |
| SNDR, short run (dB) | ≥ 30 | 38.1 | | | met | S |
| HD3 at 46.875 MHz (dBc) | ≤ −42 | −46.8 | −47.3 | −49.9 | met | E |
| Gain at 146.875 MHz relative to 21.875 MHz (dB) | ≥ −5 | −3.29 | −4.08 (**−5.72** extracted) | −3.07 | met; missed at ss_cold extracted | E, S |
| Gain change, code 1 to 16, 96.875 MHz (dB) | ±0.5 | | | 0.178 (0.067 extracted) | met | S, E |
| Same, stretch (dB) | ±0.2 | | | 0.178 (0.067 extracted) | met, stretch | S, E |
| Fs/8 spur after trim, 21.875 MHz, samples 1 to 3 (dBc) | ≤ −50 | −42.9, −43.7, −45.7 | | | pending | E |
| Fs/8 spur before trim (dBc) | printed | −24.0, −26.3, −23.8 | | | printed | E |
| Model less transistor Fs/8 spur before trim (dB) | ±3 | 0.47, −0.13, 0.07 | | | met | E |
| SFDR at 46.875 MHz after trim (dB) | ≥ 50, stretch | 37.3, 36.0, 33.3 | | | unmet, stretch | E |
| Input-referred noise, DC to 200 MHz, 85 °C (µV) | ≤ 500 | | | | pending: no bench yet | |
| Supply power (mW) | ≤ 20 | 15.63 | | | met | S |
| Common-mode loop phase margin (deg) | ≥ 45 | 88.6 | 88.6 | 90.5 | met | E |
| Bias settling after the supply ramp (ns) | ≤ 1000 | 318 | 351 | 324 | met | E |
| Failed checks of the logic testbench | 0 | 0 | | | met | E |
| Unknown outputs after reset | 0 | 0 | | | met | E |
| Worst slack, slow corner, 5 % derate (ns) | ≥ 0 | 0.308 | | | met | E |
| Worst slack, fast corner, 5 % derate (ns) | ≥ 0 | 0.098 | | | met | E |
| Routing and DRC violations | 0 | 0 | | | met | E |
| SNDR of the trimmed 21.875 MHz tone under mismatch (dB), project | ≥ 30 | 25.6, 23.9, 23.1 | | | pending | E |
| Draw comparison misses, project, stretch | 0 | 0, 0, 0 | | | met, stretch | E |
| Code-16 output onset error (ns), project | ±5 | | | 0.118 (0.249 extracted) | met | S, E |
| Largest path error, filled rows, 35.9375 MHz (%), project | ≤ 1 | | 0.919 (**1.009** extracted) | | met; missed extracted | S, E |
| Token count error after a reset release at any clock phase, project | ≤ 0.25 | 0.004 | 0.011 | 0.002 | met | E |
| Trim crosstalk between paths (LSB), project | ≤ 0.1 | 0.093 (13.8 extracted) | **0.142** (21.4 extracted) | **0.140** (15.4 extracted) | pending | S, E |
| Smallest trim step across the major carries (LSB), project | ≥ 0 | 0.25 extracted | **−6.85** extracted | 0.16 extracted | missed at ss_cold extracted, met on the schematic (C) | E, C |
| Slowest track time constant, bank alone (ns), project | ≤ 0.25 | 0.176 | 0.236 | 0.145 | met | E |

The trim took the Fs/8 spur from about −25 dBc to −43 to −46 dBc with the extracted bank
(run E), and to −42 to −49 dBc on the schematic (run C). The shorted residues at the final
codes are larger than the steps and the draw explain, and in sample 1 the three largest
belong to paths whose final code has the other sign than their calibration code (design
notes, "Trim short of -50 dBc, second attempt"). The per-cell read inverter offsets repeat
every 128 samples, which the per-path trim cannot remove, and hold the SNDR of the trimmed
tone to about 24 dB under mismatch.

On the schematic bank, run C gave delay SNDR of 39.5, 36.8 and 37.1 dB, HD3 of −47.5,
−49.2 and −49.0 dBc and a gain at 146.875 MHz of −2.95, −3.64 and −2.89 dB at tt, ss_cold
and ff_hot, with the 2 mA amplifier instead of this commit's. No whole CI run of this commit's
schematic circuit was made. At ss_cold its delay bench gave delay errors of −0.033 and
−0.022 ns, 1.55 ns of latency, 36.8 dB of SNDR and −51.4 dBc of HD3 (run S).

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
Grounded metal3 tracks run on both sides of NBT and below VCAS in every path, and grounded
metal4 spines stand beside the NBT spine, so that the trim pins and the inputs couple less
than 0.1 fF and 0.7 fF onto NBT. The bank is loose, 325,460 µm². signoff/sampler_bank.toml
checks its DRC (the KLayout deck and Magic's full rules), its LVS and the slowest track time
constant of the extracted bank from a 50 Ω source (project row track_tau, at most 0.25 ns).
Every whole-circuit bench simulates the extracted bank, with parallel fingers merged and
couplings under 1 fF grounded at both ends (`make extract`), because Magic's full netlist
made each run about 25 % slower.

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

The whole circuit has 3,178 MOSFET instances, under the 3,500 of the plan (the steering DAC and its cascode bias added 357 to the first cut's 2,821). The kit's
transistor model adds five internal nodes to every device, so the first cut already had
about 15,700 equations, and 70 % of the time goes into loading the devices. A whole-circuit run holds
about 2.0 GB and costs about 3.5 CPU seconds per simulated nanosecond alone on the
machine, and 4.5 to 4.8 with every core busy. The KLU solver (set in
benches/harness.sp) and device bypass (`[spice] options` in signoff/delayline.toml) are used.
XSPICE's transient tolerance stays at 1: raising it moved the trim path offsets by 0.5 mV and
the smoke SNDR by 0.8 dB in side-by-side runs (design notes, "Transient tolerance
kept at 1").

No whole `.ci/run` was made of this commit. The clean-clone run of commit 84ba89d, the same
circuit with the extracted bank in every whole-circuit bench and five runs at once, took
136 minutes (8,130 s) on 8 cores and ended SIGNOFF FAIL on the rows that the extraction missed at
ss_cold (see "Results"); the sampler_bank configuration passed beside it. Its spec group took 131 minutes and the faults 4. The spec group ran long because the three trim samples held
three of the five slots and the project's own rows (settling, resetsweep, crosspath) started
only after every locked row had started: the settling run began at 84 minutes and the
cross-path runs at 101 minutes.

| Bench | Runs | Simulated time a run (ns) | Seconds a run, 84ba89d |
|---|---|---|---|
| trim | 3 samples of 4 runs | 505, 425, 425, 525 | 2,384 to 2,420, 1,999 to 2,054, 1,951 to 2,021, 2,366 to 2,393 |
| delay | 3 corners | 615 | 2,772 to 2,907 |
| codegain | ff_hot | 562 | 2,615 |
| settling | ss_cold | 562 | 2,636 |
| flatness | 3 corners | 268 | 1,223 to 1,302 |
| smoke | tt | 172 | 759 |
| crosspath | 3 corners | 432, sampler bank block, reltol 1e-4 | 1,593 to 1,794 |
| resetsweep | 3 corners | 430, clock generator | 162 to 174 |
| flow | 1 | | 143 |
| cmloop, startup, logic | 3, 3, 1 | | under 5 each |
| sampler_bank configuration | DRC, LVS, extraction, 3 track runs, 1 fault | | 488 in all, beside the rest |

Each whole-circuit simulation had a core of its own, so the seconds are close to CPU
seconds; the sum is about 50,000. This commit simulates the schematic bank, about 8 % less
a run, and takes six runs at once. A list-scheduling model of these runs gives about
115 minutes for its spec group on this machine, plus about 5 for the faults, which is at the
120-minute limit. The landing of commit ff0d51a took 79 minutes where the same model gives
102, so the landing machine would take about 93. The 75-minute target is not met, and the
order of the runs, not the core count, sets the tail: the settling run starts after every
locked row has started.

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
