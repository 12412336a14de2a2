# titratedstrobe

titratedstrobe is the transmit-and-receive slice of an HBM-style stacked-memory
PHY on SKY130. One byte carries eight data pins, a DBI pin and a forwarded
600 MHz DDR strobe at 1.2 Gb/s per pin over a 3 mm silicon-interposer trace,
at 1.8 V ± 5 % from 0 to 105 °C. The read clock comes from an
injection-locked four-stage ring: the received strobe is injected into it, a
7-bit I-DAC calibrates its free-running frequency, and a tap mux with a
detune of the ring places the sampling edge in the eye.

## Block diagram

```
 per pin (x9)
 d_even -+
 d_odd  -+- ddr_mux - tx_predriver - tx_driver - pad ==== 3 mm interposer ==== pad -+- sampler A - demux4 A -> 4 b @ 150 MHz
 clk600 -+                                       (victim between two aggressors)     +- sampler B - demux4 B -> 4 b @ 150 MHz
                                                                                          ^ clkp, clkn from clk_buf, vref (bench)
 shared
 clk600 - ddr_mux(1,0) - tx_predriver - tx_driver - pad ==== strobe line ==== pad - strobe_rx -+- inj_gate - ilo_ring (8 phases)
                                                                                                |              |      ^ vring
                                                                                                +- div2 x5     |    idac <- code[6:0]
                                                                                                   (/32)       +- tap_mux - clk_buf x9
                                                                                                               +- phase_buf - div2 x3 (ctl_clk)
                                                                   tap_mux clkp/clkn - div2 x2 (clkdiv, 150 MHz per demux)
```

Every block is a SPICE subcircuit under `spice/`, one block a file, on the
kit's devices. The levels above the blocks (`spice/levels/`) are plain
include files. The channel model is in `channel/`, the benches in `bench/`
and the measurement code in `model/`.

## Results

The figures below are from one run of `.ci/run` on a clean clone of commit
a82318d (`signoff run signoff/lane.toml`, build/signoff/lane/report.json),
all on the schematic. Nothing is extracted yet, and the model is not built.
The datasheet (doc/datasheet.rst) has the full tables.

| row | limit | tt | ss | ff | source |
| --- | --- | --- | --- | --- | --- |
| PRBS7 bit errors, bits compared | 0 errors, at least 127 bits | 0 of 130 | 0 of 136 | 0 of 136 | schematic lane |
| eye width at the sampler input, aggressors switching | at least 0.55 UI at ss | 0.954 UI | 0.931 UI | 0.971 UI | schematic lane |
| energy per bit, shared blocks over nine pins | at most 10 pJ/bit at tt | 2.90 pJ/bit | 2.62 pJ/bit | 3.31 pJ/bit | schematic lane |
| ring at code 0 | at most 480 MHz | 346 MHz | 273 MHz | 446 MHz | schematic ring bench |
| ring at code 127 | at least 720 MHz | 992 MHz | 796 MHz | 1235 MHz | schematic ring bench |
| sampler offset, worst of 30 samples | within 33 mV | 18.7 mV | | | schematic sampler bench |
| sampler offset, mean and 3 sigma | within 33 mV | 25.3 mV | | | schematic sampler bench |
| channel loss at 600 MHz | 1.5 to 1.6 dB | 1.56 dB | | | channel model |
| pad and ESD capacitance | at least 150 fF | 150 fF | | | channel model |

A transistor lane run proves no low error rate. It gives its bit count, and
ngspice's devices carry no noise in a transient run. The timing margins, lock
range, phase range and step, calibration and jitter rows, the logic and its
flow are not built or not met yet. The verdict of that run was SIGNOFF OPEN.

What is not met or not built yet is listed in `signoff/pending`, which CI
prints.

## Commands

| command | what it does |
| --- | --- |
| `make` | builds the measurement tools (`build/bin/`) |
| `make lane CORNER=tt` | runs the transistor lane at one corner through `signoff sim` |
| `make test` | runs the project's own tests, then `signoff run signoff/lane.toml` |

`make ring`, `make sampler` and `make channel` run those benches at
`CORNER`. `.ci/run` installs the packages it uses and calls `make test`.

## Sign-off

The project needs the `signoff` command of this machine, which judges every
row of the specification from the benches (`signoff help` lists its topics).
Its limits are `signoff/lane.limits.toml`, an unchanged copy of the locked
file, included by `signoff/lane.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails
is on `signoff/pending`. ngspice 45 and `signoff` come with the machine image,
and `.ci/run` stops with an error if either is missing.
