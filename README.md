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
amplifier. Every whole-circuit bench simulates the drawn sampler bank from its merged
extraction, with shields beside the DAC bias lines, and the other blocks as schematics with
junction areas and estimated wire loads. Limits are the specification's, except the rows
marked as the project's own. No whole CI run of this commit was made (see "Simulation rate
and CI time"), so the figures come from the runs below, and the Run column names the run
that made each figure:

- F: the clean-clone `.ci/run` of commit 1e8daeb on 2026-12-20, this circuit with the
  shielded extracted bank, stopped after 45 minutes once its delay run at ff_hot and the
  first-pass run of trim sample 1 had started from a false operating point (design notes,
  "False operating point in the trim runs"); the figures come from its finished runs
- V: `signoff sim` runs on the extracted bank of commit 224c07c (smoke at tt, delay and
  flatness at ff_hot, crosspath at ss_cold and ff_hot) and of commit 5361396 (crosspath at
  tt, the same deck)
- X: `signoff sim` of the settling bench at ss_cold on the shielded extracted bank, before
  the last start fix
- T: `signoff sim signoff/delayline.toml trim --corner tt` with the two-pass trim on the
  schematic bank, sample 1 (samples 2 and 3 of that run started from the false point)
- H: `signoff sim` of the reworked crosspath bench on the schematic bank, post script
  rerun on the same waveforms
- E: the clean-clone `.ci/run` of commit 84ba89d, the unshielded extracted bank, for rows
  that no later run repeated at tt and ff_hot
- S: `signoff sim` of commit ad3497e (schematic bank) at ss_cold

| Row | Limit | tt | ss_cold | ff_hot | Status | Run |
|---|---|---|---|---|---|---|
| Delay at code 8, error (ns) | ±0.5 | 0.014 | −0.008 | 0.022 | met | F, V |
| Delay at code 16, error (ns) | ±0.5 | 0.007 | −0.007 | 0.007 | met | F, V |
| Latency, code-1 delay less 20 ns (ns) | ≤ 10 | 1.49 | 1.59 | 1.46 | met | F, V |
| SNDR of the delayed 46.875 MHz tone (dB) | ≥ 30 | 38.9 | 40.6 | 37.3 | met | F, V |
| SNDR, short run (dB) | ≥ 30 | 40.9 | | | met | V |
| HD3 at 46.875 MHz (dBc) | ≤ −42 | −46.8 | −47.7 | −50.3 | met | F, V |
| Gain at 146.875 MHz relative to 21.875 MHz (dB) | ≥ −5 | −3.29 | −4.08 (schematic) | −3.05 | met | E, S, V |
| Gain change, code 1 to 16, 96.875 MHz (dB) | ±0.5, stretch ±0.2 | | | 0.067 | met | E |
| Fs/8 spur after trim, 21.875 MHz (dBc) | ≤ −50 | −45.8 (sample 1) | | | pending, third attempt | T |
| Fs/8 spur before trim, samples 1 to 3 (dBc) | printed | −25.3, −23.9, −20.0 | | | printed | F |
| Model less transistor Fs/8 spur before trim (dB) | ±3 | 0.18 (sample 1); 0.47, −0.13, 0.07 | | | met | T, E |
| SFDR at 46.875 MHz after trim (dB) | ≥ 50, stretch | 35.3 (sample 1) | | | unmet, stretch | T |
| Input-referred noise, DC to 200 MHz, 85 °C (µV) | ≤ 500 | | | | pending: no bench yet | |
| Supply power (mW) | ≤ 20 | 15.88 | | | met | V |
| Common-mode loop phase margin (deg) | ≥ 45 | 88.6 | 88.6 | 90.5 | met | E |
| Bias settling after the supply ramp (ns) | ≤ 1000 | 318 | 351 | 324 | met | E |
| Failed checks of the logic testbench | 0 | 0 | | | met | E |
| Unknown outputs after reset | 0 | 0 | | | met | E |
| Worst slack, slow corner, 5 % derate (ns) | ≥ 0 | 0.308 | | | met | E |
| Worst slack, fast corner, 5 % derate (ns) | ≥ 0 | 0.098 | | | met | E |
| Routing and DRC violations | 0 | 0 | | | met | E |
| SNDR of the trimmed 21.875 MHz tone under mismatch (dB), project | ≥ 30 | 23.7 (sample 1) | | | pending | T |
| Draw comparison misses, project, stretch | 0 | 1 (sample 1) | | | unmet, stretch | T |
| Code-16 output onset error (ns), project | ±5 | | | 0.249 | met | E |
| Largest path error, filled rows, 35.9375 MHz (%), project | ≤ 1 | | 0.757 | | met | X |
| Token count error after a reset release at any clock phase, project | ≤ 0.25 | 0.004 | 0.011 | 0.002 | met | E |
| Trim crosstalk between paths (LSB), project | ≤ 0.1 | **4.33** (0.016 schematic) | **28.4** (0.040 schematic) | **0.375** (0.013 schematic) | pending | V, H |
| Smallest trim step across the major carries (LSB), project | ≥ 0 | 0.020 (0.545 schematic) | **−0.074** (0.402 schematic) | 0.875 (0.648 schematic) | pending | V, H |
| Slowest track time constant, bank alone (ns), project | ≤ 0.25 | 0.176 | 0.237 | 0.145 | met | sampler_bank configuration, shielded bank |

The two-pass trim leaves at most 0.52 mV on any path with the input shorted (0.30 mV rms in
sample 1), against 2.3 to 3.6 mV in the second attempt. The spur after trim stays near
−46 dBc because the 21.875 MHz tone moves the path means by up to 1.3 mV from their
shorted values, which a trim with the input shorted cannot remove (design notes, "Trim
short of -50 dBc, third attempt"). The per-cell read inverter offsets repeat every 128
samples, which the per-path trim cannot remove, and hold the SNDR of the trimmed tone to
about 24 dB under mismatch.

The extracted DAC misses both cross-path rows at ss_cold, where code −1 moves path 0 by
0.07 LSB and code +63 overshoots, its crosstalk is 4.33 LSB at tt (8.6 mV of ripple on NBT)
and 0.375 LSB at ff_hot, and its smallest step at tt is only 0.020 LSB. The schematic DAC
meets both rows at every corner, so the DAC's drawn wiring is the cause (design notes,
"Trim pins coupled onto NBT in the drawn bank").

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

No whole `.ci/run` of this commit was made. The landing of commit 9a7d3b7 (schematic bank,
one-pass trim) passed CI in 5,739 s (96 minutes). The clean-clone run of commit 1e8daeb,
this circuit with the extracted bank and six runs at once, was stopped after 45 minutes,
once two of its runs had started from a false operating point; its finished runs took:

| Bench | Runs | Simulated time a run (ns) | Seconds a run, 1e8daeb |
|---|---|---|---|
| trim | 3 samples of 5 runs | 505, 425, 145, 425, 525 | 2,014 to 2,090, 1,742 to 1,748, 534 to 578, not reached, not reached |
| delay | 3 corners | 615 | 2,447 to 2,512 |

The runs that it did not reach took, in the clean-clone run of commit 84ba89d (the
unshielded extracted bank, five runs at once): codegain 2,615 s, settling 2,636 s, flatness
1,223 to 1,302 s at each corner, smoke 759 s, crosspath 1,593 to 1,794 s at each corner,
resetsweep 162 to 174 s, flow 143 s, and the sampler_bank configuration 488 s beside the
rest. Each whole-circuit simulation has a core of its own, at about 4 CPU seconds per
simulated ns with every core busy, so the sum is about 47,000 CPU seconds. On 8 cores that
is about 100 minutes on this machine, and the trim chain of each sample (505, 145 and
525 ns in sequence) alone takes about 82. Scaled by the last landing, a CI run of this
commit would take about 90 minutes on the landing machine. The 75-minute target is not met:
the three trim samples hold more than half of the simulated time, and no row, corner or
sample may be dropped to save time. A run that has to solve its operating point again
without device bypass costs about 40 % more.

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
| tests/faults/small_hold_cap.patch | both hold capacitors of the storage cell typed 1.565 µm wide instead of 15.65 µm, so each holds about 54 fF | noise | 633 µV at tt (`signoff sim` of a patched copy, extracted bank) |
| tests/faults/spine_via.patch | the via3 at each spine tap of the bank layout left out, so the paths' shared nets lose their pins | lvs of signoff/sampler_bank.toml | LVS fails on shorted ports (`signoff run signoff/sampler_bank.toml`, fault run) |

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | faults found in the plan, with their fixes and the runs that cover them |
| doc/design_notes.rst | design failures met while building, with cause and fix, and the front-end figures |
| doc/logic.rst | the pointer logic, its testbenches and its flow |
| doc/datasheet.rst | the user's view: ports, operating conditions, results per corner, noise, power and area |
| doc/trim.rst | the offset trim procedure and its bench, and the block offset tool |
