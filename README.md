# sugarcap_delayline

sugarcap_delayline is a programmable true-time delay for the IF path of a full-duplex repeater
chip, in SKY130 at 1.8 V. It delays a 10 to 150 MHz differential signal by code × 20 ns
(code 1 to 16) plus a small latency, so that the transmit echo is held off the receiver until
the near reflections have passed. The delay is set only by counting 20 ns frames, so it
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
junction areas and estimated wire loads. The bias, logic and noise benches run on the
schematics of their blocks (the noise bench takes the extracted bank). Limits are the
specification's, except the rows marked as the project's own. Every figure comes from the
clean-clone `.ci/run` of commit c5c85ba (2026-12-21, 8 cores), and the clean-clone run of
commit 2f6ee5d (2026-12-22), with the same devices, gave every figure of the table again at
the digits shown (compared row by row with its signoff values). Noise is an estimate from
.noise and kT/C, because ngspice has no periodic noise analysis.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Delay at code 8, error (ns) | ±0.5 | 0.011 | −0.009 | 0.018 | met |
| Delay at code 16, error (ns) | ±0.5 | 0.011 | −0.011 | 0.008 | met |
| Latency, code-1 delay less 20 ns (ns) | ≤ 10 | 1.49 | 1.60 | 1.46 | met |
| SNDR of the delayed 46.875 MHz tone (dB) | ≥ 30 | 40.8 | 39.8 | 41.8 | met |
| SNDR, short run (dB) | ≥ 30 | 40.5 | | | met |
| SNDR, short run, at ff, 1.7 V, 85 °C and fast passives (dB), project | ≥ 30 | 39.9 at that crossing (signoff/crossing.toml) | | | met |
| HD3 at 46.875 MHz (dBc) | ≤ −42 | −48.2 | −48.0 | −50.1 | met |
| Gain at 146.875 MHz relative to 21.875 MHz (dB) | ≥ −5 | −3.25 | −4.06 | −2.94 | met |
| Gain change, code 1 to 16, 96.875 MHz (dB) | ±0.5, stretch ±0.2 | | | −0.123 | met, and the stretch |
| Input-referred noise, DC to 200 MHz, 85 °C (µV) | ≤ 500 | 432 | 441 | 442 | met |
| Supply power (mW) | ≤ 20 | 15.87 | | | met |
| Common-mode loop phase margin (deg) | ≥ 45 | 88.6 | 88.6 | 90.5 | met |
| Bias settling after the supply ramp (ns) | ≤ 1000 | 318 | 351 | 324 | met |
| Failed checks of the logic testbench | 0 | 0 | | | met |
| Unknown outputs after reset | 0 | 0 | | | met |
| Worst slack, slow corner, 5 % derate (ns) | ≥ 0 | 0.597 | | | met |
| Worst slack, fast corner, 5 % derate (ns) | ≥ 0 | 0.109 | | | met |
| Routing and DRC violations | 0 | 0 | | | met |
| Fs/8 spur after trim, 21.875 MHz, samples 1 to 3 (dBc) | ≤ −50 | −54.1, −48.3, −48.4 | | | pending, third attempt |
| Fs/8 spur before trim, samples 1 to 3 (dBc) | printed | −27.4, −22.2, −19.7 | | | printed |
| Model less transistor Fs/8 spur before trim, samples 1 to 3 (dB) | ±3 | −0.36, −0.24, −0.17 | | | met, from the bank block run |
| SFDR at 46.875 MHz after trim, samples 1 to 3 (dB) | ≥ 50, stretch | 36.7, 37.0, 37.1 | | | unmet, stretch |
| SNDR of the trimmed 21.875 MHz tone under mismatch, samples 1 to 3 (dB), project | ≥ 30 | 25.2, 25.3, 25.2 | | | pending |
| Draw comparison misses, samples 1 to 3, project, stretch | 0 | 0, 0, 0 | | | met, stretch |
| Code-16 output onset error (ns), project | ±5 | | | 0.267 | met |
| Largest path error, filled rows, 35.9375 MHz (%), project | ≤ 1 | | 0.971 | | met |
| Token count error after a reset release at any clock phase, project | ≤ 0.25 | 0.004 | 0.011 | 0.002 | met |
| Trim crosstalk between paths (LSB), project | ≤ 0.1 | 4.36 | 28.5 | 0.430 | pending |
| Smallest trim step across the major carries (LSB), project | ≥ 0 | 0.052 | −0.047 | 0.907 | pending |
| Slowest track time constant, bank alone (ns), project | ≤ 0.25 | 0.176 | 0.237 | 0.145 | met (sampler_bank configuration) |

The latency is timed at the instant each held output sample is read, 0.5 ns after the clock
edge that ends its slot, near the end of its 2.5 ns hold. The continuous output that the next
stage receives is earlier by up to half a hold, and the phase lead of the coupling capacitors
shortens the latency toward the low end of the band.

The two-pass trim takes the Fs/8 spur to −54.1 dBc in sample 1 but only to −48.3 and −48.4
dBc in samples 2 and 3, so the row stays pending after three recorded attempts. With the
input shorted it leaves 0.52 to 0.65 mV rms on the paths, and the tones move the path means
by up to 1.9 mV from their shorted values, which a trim with the input shorted cannot remove
(design notes, "Trim short of -50 dBc, third attempt"). The per-cell read inverter offsets
repeat every 128 samples, which the per-path trim cannot remove, and hold the SNDR of the
trimmed tone near 25 dB under mismatch. The model takes its path offsets from a block run of
the running bank and the read-bus loads beside trim segment 3, on the same mismatch draws
(five device thresholds printed from both decks, all equal), and its pre-trim spur lies
within 0.36 dB of the whole circuit's in every sample; without the read-bus loads it would
lie 3.6 to 7.2 dB off (design notes, "Model from the bank block run").
The largest path error of the settling row reads 0.971 % against 1 % at ss_cold, up from
0.726 % in the CI run of commit 845e8b6. The settling bench runs without mismatch, so the
mismatch areas are not the cause. A `signoff sim` of the settling bench at ss_cold on this
commit with the clock generator and pointer logic of commit 4ad824e, before the cells were
set in reset, gave 0.820 % (path 1), so both the earlier changes and the reset change moved
it (design notes, "Settling row near its limit").

The extracted DAC misses both cross-path rows, where the schematic DAC meets them at every
corner (0.016, 0.040 and 0.013 LSB of crosstalk, smallest steps 0.545, 0.402 and 0.648 LSB,
`signoff sim` of the crosspath bench on the schematic bank). The DAC's drawn wiring couples
its sink drains onto NBT and its latch outputs onto the DAC nodes (design notes, "Trim pins
coupled onto NBT in the drawn bank").

The flow rows come from the pointer logic alone: 185 cells, 2,402 µm² of cells in a
6,316 µm² die on sky130hd.

![Delay against code](doc/img/delay_against_code.png)

![Gain against frequency](doc/img/gain_against_frequency.png)

![Output spectrum at code 1](doc/img/spectrum_tt.png)

![Trimmed and untrimmed spectra](doc/img/trim_spectra_tt.png)

The plots come from the same CI run through `python3 -m scripts.plot_datasheet
build/signoff/delayline/spec doc/img`.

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

You need ngspice 45 built with d_cosim, Icarus Verilog, Yosys, OpenROAD with the flow scripts
in `$FLOW_HOME`, Magic, Netgen and KLayout, the SKY130 kit in `$PDK_ROOT`, Python 3.11 or
later with pip, GNU make, and `signoff`, the project's sign-off command. The make targets
install the Python packages that pyproject.toml names (numpy, scipy and pytest) before they
use them.

| Command | What it does |
|---|---|
| `make sim` | builds the pointer logic and the extracted bank and runs the delay bench at tt; prints the delay errors at codes 8 and 16, the latency, SNDR and HD3 (about 35 minutes) |
| `make test` | what CI runs: the Python tests, then `signoff run` on signoff/delayline.toml and, beside it, on every other configuration in signoff/, then the open items of signoff/pending |
| `make smoke` | the short whole-circuit run at tt (about 15 minutes) |
| `make layout` | draws the sampler bank in Magic (build/layout/sampler_bank.gds) |
| `make extract` | extracts the drawn bank and merges its fingers for the whole-circuit benches |
| `make crossed` | each block's shortest bench at the seven crossings declared in crossed/delayline.toml, outside CI, two simulations at a time (two hours or more) |

`signoff run` ends with its verdict on the last line. Only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each with its
reason, and `make test` prints that list at its end. `.ci/run` checks that the tools are on
the path and runs `make test`.

## Simulation rate and CI time

The whole circuit has 3,178 MOSFET instances by the earlier count, and the clock generator's enable drivers, which hold the buffers on in reset, added 38 more, 3,216 in all, under the 3,500 of the plan (the steering DAC and its cascode bias added 357 to the first cut's 2,821). The kit's
transistor model adds five internal nodes to every device, so the first cut already had
about 15,700 equations, and 70 % of the time goes into loading the devices. A whole-circuit run holds
about 2.0 GB and costs about 3.5 CPU seconds per simulated nanosecond alone on the
machine, and 4.5 to 4.8 with every core busy. The KLU solver (set in
benches/harness.sp) and device bypass (`[spice] options` in signoff/delayline.toml) are used.
XSPICE's transient tolerance stays at 1: raising it moved the trim path offsets by 0.5 mV and
the smoke SNDR by 0.8 dB in side-by-side runs (design notes, "Transient tolerance
kept at 1").

The clean-clone `.ci/run` of commit 2f6ee5d, on this machine (8 cores, 23 GB) with nothing
else running and an empty HOME, took 92 minutes (04:34:52 to 06:06:28 UTC; `make test`
5,496 s) and ended with exit status 0. Its last signoff lines were `SIGNOFF OPEN delayline`
(every open item is in signoff/pending), `SIGNOFF PASS sampler_bank` and `SIGNOFF PASS
crossing`. That is within the 105 minutes that the project allows itself; the aim is 30. The
trim samples and the delay runs started at once and the trim samples ended at 68 to 69
minutes; the crossing's smoke run started at 25 minutes, the settling run at 58 and the
crosspath runs at 59 and 68, and they ended at 79 to 89 minutes; the faults took the rest.
The CPU seconds that the benches print add to about 32,900, and the benches that print none
add about 4,800 s of wall time; the machine's busy CPU time was not read in this run. The
clean-clone run of commit c5c85ba, with the same devices, took 108 minutes: its trim
samples used about 8,000 CPU s each against about 6,700 here and ended at 82 minutes, and
its settling and crosspath runs started at 69 to 82 minutes. Why the trim samples ran faster
here was not looked into. No row, corner or sample is dropped to save time.

The benches that run ngspice through scripts/run_deck.py, the trim bench and the model bench
print their own CPU seconds. The others (cmloop, crosspath, resetsweep, startup, noise,
bank_track) print none, so the table gives their wall time, each a single-threaded ngspice
process that mostly had a core of its own. The runs of commit 2f6ee5d took:

| Bench | Runs | Simulated time a run (ns) | CPU a run (s) | Wall time a run (s) |
|---|---|---|---|---|
| trim, 5 segments and the bank block run | 3 | 505, 425, 145, 425, 485; bank 475 | 6,639 to 6,775 | 4,052 to 4,112 |
| delay | 3 | 615 | 1,662 to 1,842 | 1,915 to 2,125 |
| codegain | 1 | 562 | 1,942 | 2,047 |
| settling | 1 | 562 | 1,820 | 1,869 |
| flatness | 3 | 268 | 886 to 901 | 995 to 1,019 |
| smoke | 1 | 172 | 535 | 617 |
| smoke at ff_hot_low (signoff/crossing.toml) | 1 | 172 | 461 | 539 |
| crosspath | 3 | 432 | not printed | 1,181 to 1,199 |
| resetsweep | 3 | 430 | not printed | 65 to 81 |
| noise | 3 | .noise | not printed | 42 to 69 |
| model | 3 | block decks | 10.6 to 18.0 | 10 to 16 |
| bank_track (signoff/sampler_bank.toml) | 3 | bank alone | not printed | 183 to 292 |
| startup | 3 | 1,200 | not printed | 2 to 3 |
| cmloop | 3 | AC | not printed | 0 to 1 |
| flow | 1 | OpenROAD | not printed | 127 |
| logic | 1 | Icarus | not printed | under 1 |

The wall times come from the files of each run's folder in build/signoff. The faults took
145 s in signoff/delayline.toml and 17 s in signoff/sampler_bank.toml, and the sampler
bank's DRC, LVS and extraction ran beside the whole-circuit runs.

Every whole-circuit run solves its operating point without device bypass and runs its
transient with bypass. A run whose initial solution still shows the false operating point
is started again within about a minute, first with a longer Newton solve of the operating
point and then with source stepping in place of gmin stepping, and a run that starts false
all three times fails.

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
| doc/trim.rst | the offset trim procedure, its bench and the bank block run behind the model |
