# titratedstrobe

titratedstrobe is the transmit-and-receive slice of an HBM-style stacked-memory
PHY on SKY130. One byte carries eight data pins, a DBI pin and a forwarded
600 MHz DDR strobe at 1.2 Gb/s per pin over a 3 mm silicon-interposer trace,
at 1.8 V ± 5 % from 0 to 105 °C. The read clock comes from an
injection-locked four-stage ring: the received strobe is injected into it, a
7-bit I-DAC calibrates its free-running frequency, and a tap mux with a
detune of the ring places the sampling edge in the eye. The I-DAC's
reference runs from a bandgap-regulated node inside the block, so supply
ripple after training moves the locked phase far less, and the logic can
retrain on its own at an interval that the host sets.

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
include files. The ring is also drawn, by the Magic script
`layout/ilo_ring.tcl` from the kit's device generators, and extracted for
every simulation that uses it. The logic is synthesisable SystemVerilog in `rtl/` with its
Icarus tests in `tb/`. The channel model is in `channel/`, the benches and
the characterisation script in `bench/`, and the C++ link model around the
Verilated logic, with the measurement code, in `model/`.

## Results

The figures below are from one run of `.ci/run` on a clean clone of commit
795abb2 (`signoff run signoff/ring.toml` and `signoff run
signoff/lane.toml`, 56 min 52 s of wall time on 8 cores). The ring is drawn
by a Magic script (`layout/`), and every lane, ilo, model and ring figure is
simulated with the extracted ring and the other blocks' schematics, marked
"extracted ring"; the lane bench reads the netlist it is given and fails
unless that is so. The sampler figures come from the schematic, the jitter
rows from the model, the logic rows from the logic bench and the flow rows
from the routed layout of the logic. Margins are the worse of the pin's two
samplers, and the phase step is the largest step of one code. The ss lane
runs with the data late by the skew at which the model's 32-point skew sweep
left the least margin (0.84 UI). The datasheet
(doc/datasheet.rst) has the full tables, the ring's layout and the schematic
against the extracted ring.

| row | limit | tt | ss | ff | source |
| --- | --- | --- | --- | --- | --- |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | extracted ring |
| PRBS7 bits compared | 127 min | 136 | 136 | 136 | extracted ring |
| bit rate from the received clkdiv, Gb/s | 1.2 min | 1.20 | 1.20 | 1.20 | extracted ring |
| margin left, UI | 0.2 min at ss | 0.433 | 0.398 | 0.434 | extracted ring |
| margin right, UI | 0.2 min at ss | 0.453 | 0.452 | 0.462 | extracted ring |
| eye width at the sampler input, UI | 0.55 min at ss | 0.948 | 0.928 | 0.944 | extracted ring |
| quieter aggressor's edges | 60 min | 64 | 64 | 64 | extracted ring |
| model against transistor margin, % | 20 max | 2.7 | 4.4 | 4.1 | extracted ring |
| energy, pJ/bit | 10 max at tt | 3.06 | 2.77 | 3.46 | extracted ring |
| ring at code 0, MHz | 480 max | 296.9 | 239.9 | 383.8 | extracted ring |
| ring at code 127, MHz | 720 min | 999.8 | 795.2 | 1239.9 | extracted ring |
| lock range below 600 MHz, % | 8 min | 19.9 | 14.9 | 20.5 | extracted ring |
| lock range above 600 MHz, % | 8 min | 20.8 | 17.6 | 20.3 | extracted ring |
| phase range, UI | 1.0 min | 1.351 | 1.375 | 1.323 | extracted ring |
| largest one-code phase step, UI | 0.04 max | 0.0254 | 0.0204 | 0.0351 | extracted ring |
| calibration error, % | 1 max | 0.46 | 0.26 | 0.03 | extracted ring |
| ring phase spacing, UI (ring.toml) | 0.01 max | 0.0073 | 0.0067 | 0.0076 | extracted ring |
| ring DRC errors, LVS (ring.toml) | 0, match | 0, match | | | drawn ring |
| PRBS7 errors at 1.6 Gb/s, of 136 bits (stretch) | 0 | 0 | | | extracted ring |
| logic flow: setup slack slow / fast, ns | 0 min | 0.356 / 3.496 | | | routed logic |
| logic flow: hold slack slow / fast, ns | 0 min | 0.102 / 0.070 | | | routed logic |
| logic flow: route violations | 0 | 0 | | | routed logic |
| jitter run errors (model) | 0 | 0 | 0 | 0 | model |
| jitter run bits (model) | 10^6 min | 1000000 | 1000000 | 1000000 | model |
| channel loss at 600 MHz, dB | 1.5 to 1.6 | 1.560 | 1.561 | 1.560 | channel model |
| pad capacitance, fF | 150 min | 157.0 | 163.5 | 151.0 | channel model |
| sampler offset, worst of 30 samples, mV | within 33 | 16.7 | | | schematic sampler bench |
| sampler offset, mean and 3 sigma, mV | within 33 | 24.2 | | | schematic sampler bench |
| logic: calibration converges, times out, training centres | 1 each | 1, 1, 1 | | | logic bench on the model |
| logic: DBI errors, unknown outputs after reset | 0 each | 0, 0 | | | logic bench, Icarus |
| logic: cases missed (project row) | 0 | 0 | | | logic bench on the model |
| leaf blocks on kit devices, ring extracted (project rows) | 14, 1 | 14, 1 | 14, 1 | 14, 1 | lane netlist |
| VREF kick of 18 samplers, mV (project row) | 5 max | 1.93 | 1.62 | 2.25 | extracted ring |
| slip flag after clear (project row) | 0 | 0 | 0 | 0 | extracted ring |
| phase estimate against the phase at every code, UI (project row) | 0.02 max | 0.0085 | 0.0118 | 0.0169 | extracted ring |
| skew sweep: skews that failed to train (project row) | 0 | 0 | 0 | 0 | model |
| skew sweep: centring error, UI (project row) | 0.03 max | 0.0129 | 0.0164 | 0.0172 | model |
| skew sweep: worst margin, UI (project row) | 0.35 min at ss | | 0.415 | | model |
| ss lane at the worst skew, margin left / right, UI (project rows) | 0.35 min | | 0.398 / 0.452 | | extracted ring |
| sampler aperture, ps (project row) | 67 max | 50.0 | 62.4 | 38.1 | schematic sampler bench |
| slip detector margin, degrees (project row) | 30 min | 111.3 | 76.2 | 91.7 | extracted ring |
| ripple lane at tt, 90 mV at 37.5 MHz: margin left / right, UI (project rows) | 0.30 min | 0.348 / 0.348 | | | extracted ring |
| ripple lane: bit errors of bits, lock drift between first and last period, UI (project rows) | 0, 127 min; 0.02 max | 0 of 136, 0.0005 | | | extracted ring |
| start-up from vdd at 0 V: ring edges, ctl_clk edges, vreg error in mV (project rows) | 16, 2 min; 5 max | 60, 7, 0.20 | 49, 6, 1.28 | 76, 10, 0.01 | extracted ring |
| free-running drift at a fixed code, 0 to 105 °C, % (project rows, also with the coefficient by hand) | ± 1.5 | -1.35 | **+2.98, open** | +0.36 | extracted ring |

A transistor lane run proves no low error rate. It gives its bit count, and
ngspice's devices carry no noise in a transient run. The jitter row is an
estimate of the model with 0.15 UI of sinusoidal jitter at 5 MHz and 3 ps rms
of random jitter assumed on strobe and data. The logic's stock OpenROAD flow
(`flow/`) closes at both corners with no route violation, and took 25
minutes on 4 cores in that run, against about 10 aimed at. The verdicts of
the CI run were SIGNOFF PASS for the ring and SIGNOFF OPEN for the lane: 58
of its 60 rows met (all 37 of the specification and 21 of the 23 of the
project), the two drift rows at ss open on `signoff/pending` with three
attempts, and the three planted faults caught. The whole run took 57
minutes against the 30 aimed at.

What is not met or not built yet is listed in `signoff/pending`, which CI
prints.

## Commands

| command | what it does |
| --- | --- |
| `make` | builds the link model, the Verilated logic and the measurement tools (`build/bin/`), and the ring's GDS (`build/gds/`) |
| `make test` | runs the project's own tests, then `signoff run signoff/ring.toml` and `signoff run signoff/lane.toml` |

`make flow` runs the logic's stock OpenROAD flow and prints its slack and
route violations. `make layout` writes the ring's GDS with Magic, and `$PYTHON_EXE
doc/layout_plot.py` draws it into doc/ring_layout.png. `make lane CORNER=tt`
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
file, included by `signoff/lane.toml`. `signoff/ring.toml` judges the drawn
ring alone (DRC, LVS, extraction and its phase-spacing row, whose limit is
the project's own). Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails
is on `signoff/pending`. ngspice 45, Magic, Verilator, Icarus Verilog, Yosys
and `signoff` come with the machine image, and `.ci/run` stops with an error if
one is missing.
