# Preamplifier layout: auto-zero memory from the load on the stage outputs

## 1 Failure

The drawn preamplifier passed DRC and LVS, but with its extracted netlist in the discriminator testbench the auto-zero memory at tt was 0.311 mV, against 0.031 mV with the schematic and a limit of 0.15 mV. The runs were `signoff sim runs/playout/vouscan_preamp.toml autozero --corner tt -j 1`, with and without `--schematic`. That scratch configuration is a copy of signoff/vouscan.toml in which the preamplifier has its layout key (build/preamp.mag, parasitics "c"). The sign-off command reports every such run as not measured, because the testbench prints the operating point from device instances that the extracted netlist does not name. The memory is printed after those lines and is taken from the run's log.

The first cut also coupled 2.8 fF from D2A to G1A, because the top-plate riser of CIN ran 1.75 um beside the bottom-plate riser of CC2A over the whole height of the rows. D2A follows G1A in phase through both stages, so this was positive feedback of about 0.2 around the preamplifier. Placing each bottom-plate riser between the pair before and its own top-plate riser cut it to 0.09 fF before any of the runs below.

## 2 Cause

Scratch copies of the extracted netlist, each used as the preamplifier's schematic in a copy of the same configuration (`signoff sim runs/playout/vouscan_COPY.toml autozero --corner tt -j 1`), separate the causes. The memory at tt is listed below for each copy (mV).

| netlist | memory |
|---|---|
| attempt 1, every wiring capacitor removed | 0.031 |
| attempt 1, only the wiring capacitors on D1A, D1B, D2A and D2B kept | 0.311 |
| attempt 2, the wiring capacitors on those four nets halved | 0.089 |
| attempt 2, those capacitors made equal between the A and B sides | 0.222 |

The memory comes wholly from the load on the stage outputs, and from its size, not its imbalance. After a full-scale row each output must settle within the auto-zero window through its diode load, and the residue that the coupling capacitors store grows exponentially with the time constant. Part of that load comes from the capacitors themselves, because the bottom plates of CC1 and CC2 are the stage outputs: the coupling between the plates beyond the MIM model is 6.1 fF from D1A to G2A and 7.5 fF from D2A to OUTN in attempt 3, and the bottom plates add their capacitance to the substrate.

## 3 Attempts

Each layout was rebuilt with `make layout`, passed DRC and LVS, and was extracted with `signoff extract signoff/discriminator.toml preamp`. The attempts are listed below in order, with the extracted wiring capacitance of D1A and D2A (fF) and the memory (mV).

| attempt | change | D1A | D2A | tt | ff_hot |
|---|---|---|---|---|---|
| 1 | capacitors above channel A, diode gates joined through channel B, the two outputs of a stage on neighbouring tracks | 30.5 | 41.7 | 0.311 | not run |
| 2 | capacitors below channel D, so that the gate and clamp risers are short, and each diode load strapped gate to drain in place | 26.6 | 33.3 | 0.217 | not run |
| 3 | a supply track between the two outputs of a stage, and the first pair's bottom-plate riser inside the input quad | 23.9 | 34.6 | 0.181 | 0.337 |

Attempt 2 left the inner VDD tracks of channel A floating, which the extraction showed as an unnamed net. They were joined by VDD risers before the runs of attempt 2's netlist in section 2 and before attempt 3. The schematic gives 0.031 mV at tt and 0.057 mV at ff_hot in the same configuration.

## 4 Result

Attempt 3 is the drawn preamplifier, with one later change: IN got a track in channel A with no device on it, so that its riser matches that of REF. That left the output loads as they were and gave 0.187 mV at tt and 0.353 mV at ff_hot. Attempt 3 gave 0.071 mV at ss_cold, where the schematic gives 0.001 mV. The drawn preamplifier misses the 0.15 mV limit at tt and ff_hot, and the remaining load on each output is spread over many small parts (plates, supply tracks beside the outputs, stubs and risers). Halving the output wiring of attempt 2 took tt from 0.217 to 0.089 mV in section 2, and ff_hot needs more than that, which this channel routing did not come near. The margin must come from the circuit: a longer interval between the clamp closing and AZ2 opening, diode loads with more transconductance, or the plate parasitics added to the schematic so that its sizes are chosen with them.

## 4 Fix in the row timing

The stages' recovery needs more time than the layout can give back, so both auto-zero lines now also rise in the last phase of the row before (phase 15), once the latch has decided. The first-stage clamps are then closed for 50 ns before the read instead of 37.5 ns, and the inner clamps for 62.5 ns. The latch decides within 7 ns of its clock at every corner (doc/blocks/layout.md), so the clamps close at least 5 ns after the decision, and the SR latch holds it. The rule of the row timing that AZ1 falls one phase before AZ2, with no other edge in the phase after, is kept.

With the drawn preamplifier and latch (the column's configuration with both layout keys, `signoff sim signoff/vouscan.toml autozero --corner C`), the memory was, in mV:

| auto-zero lines rise at | tt | ff_hot |
|---|---|---|
| phase 0 of the row | 0.194 | 0.352 |
| phase 15 of the row before | 0.109 | 0.062 |
