# titratedstrobe

titratedstrobe is the transmit-and-receive slice of an HBM-style stacked-memory
PHY on SKY130. One byte carries eight data pins, a DBI pin and a forwarded
600 MHz DDR strobe at 1.2 Gb/s per pin over a 3 mm silicon-interposer trace,
at 1.8 V ± 5 % from 0 to 105 °C. The read clock comes from an
injection-locked four-stage ring: the received strobe is injected into it, a
7-bit I-DAC calibrates its free-running frequency, and a tap mux with a
detune of the ring places the sampling edge in the eye. The I-DAC's
reference runs from a bandgap-regulated node inside the block, so supply
ripple after training moves the locked phase far less, and the logic asks
the host for a retrain at an interval that the host sets.

## Block diagram

```
 per pin (x9)
 d_even -+
 d_odd  -+- ddr_mux - tx_predriver - tx_driver - pad ==== 3 mm interposer ==== pad -+- sampler A - demux4 A -+
 clk600 -+                                       (victim between two aggressors)     +- sampler B - demux4 B -+- phy_ctrl (rtl/)
                                                                                          ^ clkp, clkn from clk_buf, vref (bench)
 phy_ctrl: gearbox, DBI, PRBS7, FLL calibration, lock search, eye training, sequencer, watchdog, registers
           -> code[6:0], inj_en, tap[1:0] to the clock path below; slip_seen in, slip_clear out

 shared
 clk600 - ddr_mux(1,0) - tx_predriver - tx_driver - pad ==== strobe line ==== pad - strobe_rx -+- inj_gate - ilo_ring (8 phases)
                                                                                                |              |      ^ vring
                                                                                                +- div2 x5     |    idac <- code[6:0]
                                                                                                   (/32)       +- tap_mux - clk_buf x9
                                                                                                               +- phase_buf (ph0) - div2 -+- div2 x2 (ctl_clk)
                                                                                                                                         +- slip_det <- strobe/2 (first div2 above)
                                                                                                                                            -> slip_seen
                                                                   tap_mux clkp/clkn - div2 x2 (clkdiv, 150 MHz per demux)
```

Every analog block is a SPICE subcircuit under `spice/`, one block a file, on
the kit's devices. The levels above the blocks (`spice/levels/`) are plain
include files. Three blocks are also drawn, each by a short Magic script in
`layout/` from the kit's device generators: the ring (`ilo_ring.tcl`), the
StrongARM sampler (`sampler.tcl`) and the tap mux (`tap_mux.tcl`). Each is
extracted for every simulation that uses it. The logic is synthesisable SystemVerilog in `rtl/` with its
Icarus tests in `tb/`. The channel model is in `channel/`, the benches and
the characterisation modules in `bench/`, and the C++ link model around the
Verilated logic, with the measurement code, in `model/`.

## Results

The figures below are from one run of `.ci/run` on a clean clone of commit
015f0ce (`signoff run` on signoff/ring.toml, signoff/sampler.toml,
signoff/tap_mux.toml and signoff/lane.toml). Three blocks are drawn by Magic
scripts (`layout/`): the ring, the StrongARM sampler and the tap mux. Every
lane, ilo, model, ring and sampler figure is simulated with all three
extracted and the other blocks' schematics, marked "three drawn blocks"; the
lane bench reads the netlist it is given and fails unless that is so. The
jitter rows come from the model, the logic rows from the logic bench and the
flow rows from the routed layout of the logic. Margins are the worse of the
pin's two samplers. The ss lane runs with the data late by the skew at which
the model's 32-point skew sweep left the least margin (0.94 UI). The
datasheet (doc/datasheet.rst) has the full tables, the three layouts and the
schematic against the extracted blocks.

| row | limit | tt | ss | ff | source |
| --- | --- | --- | --- | --- | --- |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | three drawn blocks |
| PRBS7 bits compared | 127 min | 136 | 136 | 136 | three drawn blocks |
| bit rate from clkdiv, Gb/s | 1.2 min | 1.20 | 1.20 | 1.20 | three drawn blocks |
| margin left, worse sampler, UI | 0.2 min at ss | 0.434 | 0.418 | 0.441 | three drawn blocks |
| margin right, worse sampler, UI | 0.2 min at ss | 0.445 | 0.410 | 0.452 | three drawn blocks |
| eye width at the sampler input, UI | 0.55 min at ss | 0.948 | 0.928 | 0.944 | three drawn blocks |
| quieter aggressor's edges | 60 min | 63 | 63 | 63 | three drawn blocks |
| model against transistor margin, % | 20 max | 6.0 | 7.3 | 4.6 | three drawn blocks |
| energy, pJ/bit | 10 max at tt | 3.40 | 3.08 | 3.84 | three drawn blocks |
| ring at code 0, MHz | 480 max | 283.9 | 221.9 | 375.3 | three drawn blocks |
| ring at code 127, MHz | 720 min | 954.0 | 735.6 | 1203.1 | three drawn blocks |
| lock range below 600 MHz, % | 8 min | 20.2 | 10.5 | 21.9 | three drawn blocks |
| lock range above 600 MHz, % | 8 min | 20.5 | 16.1 | 19.6 | three drawn blocks |
| phase range, UI | 1.0 min | 1.328 | 1.287 | 1.322 | three drawn blocks |
| largest one-code phase step, UI | 0.04 max | 0.0216 | 0.0142 | 0.0334 | three drawn blocks |
| calibration error, % | 1 max | 0.03 | 0.16 | 0.11 | three drawn blocks |
| ring phase spacing, UI (ring.toml) | 0.01 max | 0.0036 | 0.0032 | 0.0036 | drawn ring |
| sampler aperture, ps (sampler.toml) | 67 max | 49.0 | 63.8 | 36.8 | drawn sampler |
| sampler offset, worst of 30, mV | 33 max | 11.2 | 9.6 | 14.3 | drawn sampler |
| tap spacing error, UI (tap_mux.toml) | 0.01 max | 0.0067 | 0.0071 | 0.0055 | drawn tap mux |
| PRBS7 errors at 1.6 Gb/s (stretch) | 0 | 0 |  |  | three drawn blocks |
| DRC errors, LVS of the three drawn blocks | 0, match | 0, match | | | drawn blocks |
| logic flow: setup slack slow / fast, ns | 0 min | 0.378 / 3.385 | | | routed logic |
| logic flow: hold slack slow / fast, ns | 0 min | 0.111 / 0.074 | | | routed logic |
| logic flow: route violations | 0 | 0 | | | routed logic |
| jitter run errors (model) | 0 | 0 | 0 | 0 | model |
| jitter run bits (model) | 10^6 min | 1000000 | 1000000 | 1000000 | model |
| channel loss at 600 MHz, dB | 1.5 to 1.6 | 1.560 | 1.561 | 1.560 | channel model |
| pad capacitance, fF | 150 min | 157.0 | 163.5 | 151.0 | channel model |
| sampler offset, mean and 3 sigma, mV | 33 max | 18.0 | 16.1 | 21.3 | drawn sampler |
| logic: calibration converges | 1 | 1 |  |  | logic bench on the model |
| logic: calibration times out | 1 | 1 |  |  | logic bench on the model |
| logic: training centres | 1 | 1 |  |  | logic bench on the model |
| logic: DBI errors, bytes | 0 | 0 |  |  | logic bench on the model |
| logic: unknown outputs after reset | 0 | 0 |  |  | Icarus |
| logic: cases missed (project row) | 0 | 0 |  |  | logic bench on the model |
| leaf blocks on kit devices (project) | 14 min | 14 | 14 | 14 | lane netlist |
| ring extracted (project row) | 1 | 1 | 1 | 1 | lane netlist |
| drawn blocks extracted (project row) | 3 | 3 | 3 | 3 | lane netlist |
| VREF kick, mV (project row) | 5 max | 2.10 | 1.81 | 2.39 | three drawn blocks |
| slip flag after clear (project row) | 0 | 0 | 0 | 0 | three drawn blocks |
| phase estimate error, UI (project) | 0.02 max | 0.0091 | 0.0173 | 0.0116 | three drawn blocks |
| skews that failed to train (project) | 0 | 0 | 0 | 0 | model |
| skew centring error, UI (project) | 0.03 max | 0.0166 | 0.0174 | **0.0309, open** | model |
| worst margin over skews, UI (project) | 0.35 min at ss |  | 0.413 |  | model |
| margin left at worst skew (project) | 0.35 min at ss |  | 0.418 |  | three drawn blocks |
| margin right at worst skew (project) | 0.35 min at ss |  | 0.410 |  | three drawn blocks |
| sampler aperture in the lane (project) | 67 max | 49.0 | 63.8 | 36.8 | drawn sampler |
| slip detector margin, deg (project) | 30 min | 113.2 | 92.3 | 93.9 | three drawn blocks |
| ring drift from 27 °C to 0 or 105 °C, larger, % (project) | ± 1.5 | -1.05 | -1.30 | +0.41 | three drawn blocks |
| the same with the coefficient by hand, % (project) | ± 1.5 | -1.05 | -1.30 | +0.41 | three drawn blocks |
| ripple margin left, UI (project) | 0.30 min at tt | 0.321 |  |  | three drawn blocks |
| ripple margin right, UI (project) | 0.30 min at tt | 0.304 |  |  | three drawn blocks |
| ripple errors (project) | 0 | 0 |  |  | three drawn blocks |
| ripple bits (project) | 127 min | 136 |  |  | three drawn blocks |
| ripple lock, UI (project) | 0.02 max at tt | 0.0029 |  |  | three drawn blocks |
| start-up ring edges in 40 ns (project) | 16 min | 76 | 54 | 95 | three drawn blocks |
| start-up ctl_clk edges (project) | 2 min | 10 | 6 | 12 | three drawn blocks |
| start-up vreg error, mV (project) | 5 max | 0.0015 | 0.00083 | 0.0024 | schematic I-DAC |
| regulator phase margin, deg (project) | 45 min | 55.2 | 62.8 | 54.2 | schematic I-DAC |

A transistor lane run proves no low error rate. It gives its bit count, and
ngspice's devices carry no noise in a transient run. The jitter row is an
estimate of the model with 0.15 UI of sinusoidal jitter at 5 MHz and 3 ps rms
of random jitter assumed on strobe and data. The verdicts of the CI run were
SIGNOFF PASS for the ring, the sampler and the tap mux, and SIGNOFF OPEN for
the lane: 61 of its 62 row items met and its three planted faults caught.
The one miss, the model's skew centring at ff (0.0309 UI against 0.03), is
listed in `signoff/pending` with its attempts. The whole run took 55 min 35 s
against the 30 minutes aimed at.

The ring's range at codes 0 and 127 and the lock range are simulated without
mismatch. Under the kit's mismatch some samples fail to lock 8 % below
600 MHz at their calibrated code, and at ss some run below 720 MHz at code
127 (datasheet, section 11).

What is not met or not built yet is listed in `signoff/pending`, which CI
prints.

## Commands

| command | what it does |
| --- | --- |
| `make` | builds the link model, the Verilated logic and the measurement tools (`build/bin/`), and the drawn blocks' GDS (`build/gds/`) |
| `make test` | runs the project's own tests, then `signoff run` on signoff/ring.toml, signoff/sampler.toml, signoff/tap_mux.toml and signoff/lane.toml |

`make flow` runs the logic's stock OpenROAD flow and prints its slack and
route violations. `make layout` writes the three drawn blocks' GDS with Magic
(`build/gds/CELL.gds`), and `$PYTHON_EXE doc/layout_plot.py GDS PNG` draws one
into a picture (doc/ring_layout.png, doc/sampler_layout.png,
doc/tap_mux_layout.png). `make lane CORNER=tt`
runs the transistor lane at one corner (at 1.6 Gb/s with
`LANE_BIT_RATE_GBPS=1.6`) through
`signoff sim`; `make ring`, `make sampler` and `make channel` run those benches
at `CORNER`. `make rtl` lints, synthesises and tests the logic, and `make
logic` runs the logic bench. `make crossed`, `make drift` and `make margin
CORNER=ss` are the longer runs recorded in the datasheet: `make drift` runs
the model bench at tt, ss and ff at 0 and 105 °C (as simulated, and with the
res_xhigh_po body coefficient applied by hand where the netlist holds that
resistor), trains on one end's tables and runs on the other's both ways, and
prints the margin lost. The lane runs its transistors at another temperature
than it trained at with `LANE_RUN_TEMP_C`, and with supply ripple with
`LANE_RIPPLE_MV` (the `lane_ripple` bench sets 90 mV at 37.5 MHz). `.ci/run`
installs the packages it uses and calls `make test`.

## Sign-off

The project needs the `signoff` command of this machine, which judges every
row of the specification from the benches (`signoff help` lists its topics).
Its limits are `signoff/lane.limits.toml`, an unchanged copy of the locked
file, included by `signoff/lane.toml`. `signoff/ring.toml`,
`signoff/sampler.toml` and `signoff/tap_mux.toml` judge each drawn block
alone (DRC, LVS, extraction, its own rows, whose limits are the project's,
and one planted layout fault). Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails
is on `signoff/pending`. ngspice 45, Magic, Verilator, Icarus Verilog, Yosys
and `signoff` come with the machine image, and `.ci/run` stops with an error if
one is missing.
