#!/usr/bin/env python3
# ============================================================================
# preamp.py   Writes cells/preamp.sch
# ============================================================================

import sys
from pathlib import Path

from schematic import cap, mos, res, schematic

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "cells/generators/preamp.py"

# ----------------------------------------------------------------------------
# Sizes, W / L in um
# ----------------------------------------------------------------------------

SIZES = {
    "thr_switch_n": (1, 0.15),
    "thr_switch_p": (2, 0.35),
    "c_in":         (11, 11),
    "c_couple":     (4.5, 4.5),
    "c_out":        (3, 3),
    "clamp":        (0.42, 0.15),
    "tail":         (2, 2),
    "pair1":        (40, 0.5),
    "pair":         (8, 0.5),
    "load1":        (0.35, 100),
    "load":         (0.35, 200),
    "level_source": (1, 2),
    "level_diode":  (2, 1),
}

# Tail copies of the 5 uA reference, one entry a stage
TAILS = [2, 1, 1]

NOTES = {
    "pair1": "weak inversion, 20 um2, gate loads CIN by 15%",
    "pair":  "weak inversion, small gate for the coupling division",
    "load1": "about 100 kOhm, drops 0.5 V at 5 uA, gain near 8",
    "load":  "about 200 kOhm, drops 0.5 V at 2.5 uA",
}

# ----------------------------------------------------------------------------
# Preamplifier
# ----------------------------------------------------------------------------

def preamp():
    ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IN"), ("ipin", "THRH"), ("ipin", "THRL"),
             ("ipin", "AZ"), ("ipin", "AZB"), ("ipin", "THR"), ("ipin", "THRB"),
             ("opin", "OUTP"), ("opin", "OUTN"), ("ipin", "VBP"), ("ipin", "VCM")]
    devices = []

    # threshold selection
    for level, on_high, on_low in (("H", "THR", "THRB"), ("L", "THRB", "THR")):
        devices.append(mos(f"MT{level}N", "nfet_01v8_lvt", "REF", on_high, f"THR{level}", "VSS",
                           SIZES["thr_switch_n"], "lvt, conducts at mid-rail at 1.62 V"))
        devices.append(mos(f"MT{level}P", "pfet_01v8_lvt", "REF", on_low, f"THR{level}", "VDD",
                           SIZES["thr_switch_p"], "lvt, conducts at mid-rail at 1.62 V"))

    # input and reference capacitors
    devices.append(cap("CIN", "G1A", "IN", SIZES["c_in"], "249 fF, 2kT/C of both about 3.5 e- at 70 C"))
    devices.append(cap("CREF", "G1B", "REF", SIZES["c_in"], "matches CIN"))

    # clamp level for the inner stages
    devices.append(mos("MLP", "pfet_01v8", "VCL", "VBP", "VDD", "VDD", SIZES["level_source"], "about 2.5 uA from VBP"))
    devices.append(mos("MLN", "nfet_01v8_lvt", "VCL", "VCL", "VSS", "VSS", SIZES["level_diode"],
                       "0.53 to 0.61 V, near VCM"))

    # gain stages
    count = len(TAILS)
    for stage in range(1, count + 1):
        first = stage == 1
        pair, load = ("pair1", "load1") if first else ("pair", "load")
        tail = f"S{stage}"
        for copy in range(TAILS[stage - 1]):
            devices.append(mos(f"MT{stage}{'ABCD'[copy]}", "pfet_01v8", tail, "VBP", "VDD", "VDD",
                               SIZES["tail"], "5 uA copy of VBP"))
        for side in "AB":
            gate, drain = f"G{stage}{side}", f"D{stage}{side}"
            devices.append(mos(f"MP{stage}{side}", "pfet_01v8_lvt", drain, gate, tail, "VDD", SIZES[pair],
                               NOTES[pair]))
            devices.append(res(f"RL{stage}{side}", drain, "VSS", SIZES[load], NOTES[load]))
            devices.append(mos(f"MZ{stage}{side}", "nfet_01v8", gate, "AZ", "VCM" if first else "VCL",
                               "VSS", SIZES["clamp"], "auto-zero clamp, minimum charge"))

    # coupling capacitors, each stage inverts
    for stage in range(1, count + 1):
        for side in "AB":
            if stage < count:
                far, size, note = f"G{stage + 1}{side}", SIZES["c_couple"], "stores the stage offset"
            else:
                far = ("OUTP" if side == "A" else "OUTN") if count % 2 else ("OUTN" if side == "A" else "OUTP")
                size, note = SIZES["c_out"], "stores the last stage offset"
            devices.append(cap(f"CC{stage}{side}", far, f"D{stage}{side}", size, note))
    for node, side in (("OUTP", "A"), ("OUTN", "B")):
        devices.append(mos(f"MZO{side}", "nfet_01v8", node, "AZ", "VCL", "VSS", SIZES["clamp"],
                           "auto-zero clamp, minimum charge"))

    return schematic("preamp.sch", "Auto-zeroed discriminator preamplifier", GENERATOR, ports, devices)


def main(target):
    (target / "preamp.sch").write_text(preamp())


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "cells")
