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
 [bias]: VRST VCLAMP VLOAD VFB VFEED VBN VBC VBP VCM --> pixels, sink, preamp
```

One row is read every 200 ns in 16 phases of the 80 MHz clock, so a frame of
four rows lasts 800 ns. Each pixel's SENSE node is reset to its own amplifier
output in every row. The leaf cells are hand-drawn xschem schematics in `cells/`, the
preamplifier and the latch are also drawn in Magic (`layout/`), the column
above them is `spice/column.spice`, and the row sequencer is
`rtl/sequencer.sv`. The datasheet is `doc/datasheet.md`.

## 2 Results

(not yet filled: the last sign-off run, of commit d00de55, failed; see the pending list)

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
| `make crossings` | shortest benches at the crossings of the ranges, outside CI (doc/crossings.md) |
| `make arrival` | live fraction of the frame from hit arrival times, outside CI |
| `make operating-points` | the preamplifier's operating point on the schematic, outside CI |
| `make slow-convergence` | the started pixel's slow nodes at 0 C and 70 C, outside CI |
| `make model-array` | one array threshold from the worst corner's model run, after a sign-off run |
| `make plots` | the datasheet's model plots from the model runs of the last sign-off run |
| `bash .ci/run` | what CI runs: installs, builds, tests and signs off |

`signoff sim signoff/vouscan.toml BENCH --corner tt` runs one bench at one
corner while designing.
