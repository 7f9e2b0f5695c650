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

RESULTS_TABLE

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

## Simulation rate

SIM_RATE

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

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | faults found in the plan, with their fixes and the runs that cover them |
| doc/design_notes.rst | design failures met while building, with cause and fix, and the front-end figures |
| doc/logic.rst | the pointer logic, its testbenches and its flow |
| doc/trim.rst | the offset trim procedure and its bench |
