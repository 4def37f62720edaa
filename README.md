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
   ^  ^  ^         |
 SEL CLAMP PRST    +--C_in--[preamp stage 1]--C_c1--[stage 2]--C_c2--[latch]--HIT
   |               THRH/THRL--C_ref--^   (auto-zero clamps on every coupled node) ^ LATCH
 [line_driver] x2 a line  <-- sequencer (rtl/sequencer.sv) <-- CLK 80 MHz
 [bias]: VRST VCLAMP VLOAD VFB VBN VBC VBP VCM --> pixels, sink, preamp
```

One row is read every 200 ns in 16 phases of the 80 MHz clock, so a frame of
four rows lasts 800 ns. The leaf cells are xschem schematics in `cells/`, the
column above them is `spice/column.spice`, and the row sequencer is
`rtl/sequencer.sv`. The datasheet is `doc/datasheet.md`.

## 2 Results

The table gives the main figures, each the worst over the corners tt,
ss_cold and ff_hot unless a corner is named. All come from the schematic
(no layout is extracted yet), in the `signoff run` that CI made on a clean
clone of the second design round; `doc/datasheet.md` gives every corner and the noise contributions.

| figure | limit | result | bench, source |
|---|---|---|---|
| wrong decisions of 12, whole column under the sequencer | 0 | 0 at every corner | column, schematic |
| decision complete after row start | 200 ns | 176.35 ns | column, schematic |
| power per column at tt | 220 uW | 171.0 uW | column, schematic |
| conversion gain at the first stage input | 40 uV/e-, within 15% of tt | 48.96 to 59.42 uV/e- (tt 55.63) | gain, schematic |
| equivalent noise charge at 70 C, estimate from .noise | 25 e- (stretch 15) | 15.3 e- | noise, schematic |
| residual offset sigma, 30 samples | 1.5 mV (stretch 0.5) | 0.577 mV | offset, schematic |
| auto-zero memory | 0.15 mV | 0.033 mV | autozero, schematic |
| pixel loop phase margin | 45 deg | 106.8 deg | pixel_loop, schematic |
| start-up from the supply ramp | 100 us | 65.4 us | startup, schematic |
| fake-hit probability at 99.5% efficiency | 1e-4 | below 1e-300 | model, from schematic runs |
| model against transistors, 50% point at tt | 20 e- | 24.8 e-, open | model, from schematic runs |
| sequencer bench and reset test | 0 failures | 0 | logic, Icarus |
| sequencer through the sky130hd flow | routed, no negative slack | 0 violations, worst slack 0.11 ns (hold, fast) | flow, OpenROAD |
| hundredth consecutive hit on one pixel against the first | 0.85 (own row) | 0.011, open | hit_train, schematic |

Open items, each with its reason, are listed in `signoff/pending`, which CI
prints.

## 3 Use

The project needs the sign-off command `signoff`, installed on this machine,
besides ngspice, xschem, Icarus Verilog and the OpenROAD flow scripts. Only a
run whose last line reads SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has every failing item on the pending list, `signoff/pending`.

| command | what it does |
|---|---|
| `make column` | the main job: the whole column under its sequencer at tt, printing each decision |
| `make test` | the project's own tests (pytest and the sequencer's Icarus bench) |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make lock` | copies the locked limits from the shared lock |
| `make crossings` | shortest benches at the crossings of the ranges, outside CI (doc/crossings.md) |
| `bash .ci/run` | what CI runs: installs, builds, tests and signs off |

`signoff sim signoff/vouscan.toml BENCH --corner tt` runs one bench at one
corner while designing.
