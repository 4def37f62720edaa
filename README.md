# Vouscan

Vouscan is one column-parallel read-out channel for a monolithic pixel sensor
in SKY130, made for a handheld beta-imaging probe used in radio-guided
surgery. It detects the 820 e- of half an iron-55 line with an equivalent
noise charge of at most 25 e-, on 1.8 V devices from 1.62 to 1.98 V and 0 to
70 C. The channel ports the MIMOSA-22 column from 0.35 um, 3.3 V devices and
keeps its two levels of correlated double sampling: a clamp in every pixel,
and an offset-compensated discriminator at the foot of the column.

## 1 Block diagram

```
 SENSE0..3 (sensing diode, bench model)
   |
 [pixel] x4 --COL--+--[column_sink]
   ^  ^  ^  ^      |
 SEL CLAMP RST PRST +--C_in--[preamp stage 1]--C_c1--[stage 2]--C_c2--[latch]--HIT
   |               THRH/THRL--C_ref--^   (clamps on AZ1, then AZ2)          ^ LATCH
 [line_driver] per line  <-- sequencer (rtl/sequencer.sv) <-- CLK 80 MHz
 [bias]: VRST VCLAMP VLOAD VFB VBN VBC VBP VCM --> pixels, sink, preamp
```

One row is read every 200 ns in 16 phases of the 80 MHz clock, so a frame of
four rows lasts 800 ns. Each pixel's SENSE node is reset to its own amplifier
output in every row. The leaf cells are hand-drawn xschem schematics in `cells/`, the
preamplifier and the latch are also drawn in Magic (`layout/`), the column
above them is `spice/column.spice`, and the row sequencer is
`rtl/sequencer.sv`. The datasheet is `doc/datasheet.md`.

## 2 Results

The table gives the main figures, each the worst over the corners tt,
ss_cold and ff_hot unless a corner is named. They come from the sign-off run
that .ci/run made on a clean clone of commit 8331c90, with the preamplifier
and the latch extracted and the pixels, sink, bias block and line drivers on
their schematics. The model's figures come from the model on that run's
simulations. The datasheet gives every corner.

| figure | limit | result | bench, source |
|---|---|---|---|
| wrong decisions of 12, whole column under the sequencer | 0 | 0 at every corner | column, extracted discriminator |
| wrong decisions, pixels hit in every frame, next hit 5 to 30 ns after their clamp release | 0 (own row) | 0 at every corner | column_rehit, extracted discriminator |
| decision complete after row start | 200 ns | 115.55 ns | column, extracted discriminator |
| power per column at tt | 220 uW | 209.3 uW | column, extracted discriminator |
| conversion gain at the first stage input, worse of the earliest and latest arrival | 40 uV/e- | 48.45 to 55.92 uV/e- (tt 53.05) | gain, extracted discriminator |
| slow nodes of the hit pixels from settled at the hit | 1 mV (own row) | 0.75 mV | gain, extracted discriminator |
| equivalent noise charge at 70 C, estimate from .noise | 25 e- (stretch 15) | 13.38 e- (clamp level left out) | noise, extracted discriminator |
| residual offset sigma, 30 samples | 1.5 mV (stretch 0.5) | 0.976 mV | offset, extracted discriminator |
| auto-zero memory | 0.15 mV | 0.138 mV | autozero, extracted discriminator |
| pixel loop phase margin | 45 deg | 117.2 deg | pixel_loop, schematic |
| start-up from the supply ramp | 100 us | 29.8 us | startup, schematic |
| hundredth hit against the first, every frame and every other frame | 0.85 (own rows) | 1.001 | hit_train, schematic |
| supply step between clamp release and read | 0.5 e-/mV (own row) | 0.343 e-/mV | supply, extracted discriminator |
| fake-hit probability at 99.5% efficiency | 1e-4 | at most 2.19e-685 (ff_hot, sample 2) | model, from extracted-discriminator runs |
| model against transistors, 50% point at tt | 20 e- | 2.50 e- | model, from extracted-discriminator runs |
| DRC and LVS of the preamplifier and latch | clean | clean | signoff/discriminator.toml, layout |

That run ended SIGNOFF PASS for the discriminator and SIGNOFF OPEN for the
column, whose only open item is the planted fault forward_diode_reversed, a
listed miss. It took 3832 s of wall time on 8 cores, the machine otherwise
idle, against the 30 minutes that CI aims at: the model bench's thirteen
runs (seven of the row and six of the planted fault band_limit_on_sense)
each settle their pixels' filter nodes by short drift runs first. Open
items, each with its reason, are listed in `signoff/pending`, which CI
prints.

## 3 Use

The project needs the sign-off command `signoff`, installed on this machine,
besides ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog and the
OpenROAD flow scripts. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has every failing item on the pending list, `signoff/pending`.

| command | what it does |
|---|---|
| `make column` | the main job: the whole column under its sequencer at tt, printing each decision |
| `make test` | the project's own tests (pytest and the sequencer's Icarus bench) |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make lock` | copies the locked limits from the shared lock |
| `make layout` | draws the preamplifier and the latch in Magic into build/ |
| `make crossings` | shortest benches and the supply bench at the crossings of the ranges, outside CI (doc/crossings.md) |
| `make arrival` | live fraction of the frame from hit arrival times, outside CI |
| `make operating-points` | the preamplifier's operating point on the schematic, outside CI |
| `make slow-convergence` | the started pixel's slow nodes at 0 C and 70 C, outside CI |
| `make model-array` | one array threshold from the worst corner's model run, after a sign-off run |
| `make plots` | the datasheet's model plots from the model runs of the last sign-off run |
| `bash .ci/run` | what CI runs: installs, builds, tests and signs off |

`signoff sim signoff/vouscan.toml BENCH --corner tt` runs one bench at one
corner while designing.
