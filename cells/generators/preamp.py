#!/usr/bin/env python3
# ============================================================================
# preamp.py   Writes cells/preamp.sch
# ============================================================================

import sys
from pathlib import Path

from schematic import cap, mos, schematic

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "cells/generators/preamp.py"

# ----------------------------------------------------------------------------
# Sizes, W / L in um, with the reason for each
# ----------------------------------------------------------------------------

SIZES = {
    "thr_switch_n": ((1, 0.15),   "lvt, conducts at mid-rail at 1.62 V"),
    "thr_switch_p": ((2, 0.35),   "lvt, conducts at mid-rail at 1.62 V"),
    "c_in":         ((11, 11),    "249 fF, input division near 0.94, 2kT/C of both near 3 e-"),
    "c_couple":     ((7, 7),      "about 100 fF, division near 0.86 against the stage 2 gate"),
    "c_out":        ((8, 8),      "about 130 fF, division near 0.8 against a latch pair of 16 um2, fast recovery"),
    "c_level":      ((20, 20),    "about 0.8 pF, holds the level through a clamp release"),
    "c_tail":       ((10, 10),    "about 0.2 pF, keeps the tail gate quiet"),
    "clamp":        ((0.42, 0.5), "native, an lvt device is in weak inversion at a 0.86 V level at ss_cold"),
    "clamp_out":    ((0.42, 0.15), "lvt, minimum charge on the latch inputs"),
    "pair1":        ((8, 0.5),    "weak inversion, two 4 um fingers, small Miller load on CIN"),
    "load1":        ((1, 2),      "gm/I near 4 for a stage gain near 5"),
    "pair2":        ((4, 0.5),    "weak inversion, two 2 um fingers, small gate for the CC1 division"),
    "load2":        ((1, 2),      "gm/I near 4, faster recovery at the larger current"),
    "tail":         ((4, 1),      "2.5 uA unit, wide for a low V_DSAT"),
    "tail_mirror":  ((1, 4),      "a quarter of the 5 uA VBP reference"),
    "tail_diode":   ((2, 1),      "half a tail unit, so each unit carries twice its current"),
    "level_source": ((1, 4),      "a quarter of the 5 uA VBP reference"),
    "level_diode":  ((0.42, 4),   "lvt at high density, one pair V_GS plus the tail headroom"),
}

# Tail units of 2.5 uA a stage
TAILS = (3, 4)


def size(key):
    return SIZES[key][0]


def reason(key):
    return SIZES[key][1]


# ----------------------------------------------------------------------------
# Preamplifier
# ----------------------------------------------------------------------------

def preamp():
    ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IN"), ("ipin", "THRH"), ("ipin", "THRL"),
             ("ipin", "AZ1"), ("ipin", "AZ2"), ("ipin", "THR"), ("ipin", "THRB"),
             ("opin", "OUTP"), ("opin", "OUTN"), ("ipin", "VBP"), ("ipin", "VCM")]
    devices = []

    # threshold selection
    for level, on_high, on_low in (("H", "THR", "THRB"), ("L", "THRB", "THR")):
        devices.append(mos(f"MT{level}N", "nfet_01v8_lvt", "REF", on_high, f"THR{level}", "VSS",
                           size("thr_switch_n"), reason("thr_switch_n")))
        devices.append(mos(f"MT{level}P", "pfet_01v8_lvt", "REF", on_low, f"THR{level}", "VDD",
                           size("thr_switch_p"), reason("thr_switch_p")))

    # input and reference capacitors
    devices.append(cap("CIN", "G1A", "IN", size("c_in"), reason("c_in")))
    devices.append(cap("CREF", "G1B", "REF", size("c_in"), "matches CIN"))

    # tail bias from VBP
    devices.append(mos("MBP", "pfet_01v8", "VBN", "VBP", "VDD", "VDD", size("tail_mirror"),
                       reason("tail_mirror")))
    devices.append(mos("MBN", "nfet_01v8", "VBN", "VBN", "VSS", "VSS", size("tail_diode"),
                       reason("tail_diode")))
    devices.append(cap("CBN", "VBN", "VSS", size("c_tail"), reason("c_tail")))

    # clamp levels of the two stages
    for stage in (1, 2):
        node = f"VL{stage}"
        devices.append(mos(f"MLP{stage}", "pfet_01v8", node, "VBP", "VDD", "VDD", size("level_source"),
                           reason("level_source")))
        devices.append(mos(f"MLN{stage}", "nfet_01v8_lvt", node, node, "VSS", "VSS", size("level_diode"),
                           reason("level_diode")))
        devices.append(cap(f"CL{stage}", node, "VSS", size("c_level"), reason("c_level")))

    # gain stages, nfet_01v8_lvt pairs over pfet_01v8_lvt diodes
    for stage in (1, 2):
        tail = f"S{stage}"
        for unit in range(TAILS[stage - 1]):
            devices.append(mos(f"MT{stage}{'ABCD'[unit]}", "nfet_01v8", tail, "VBN", "VSS", "VSS",
                               size("tail"), reason("tail")))
        for side in "AB":
            gate, drain = f"G{stage}{side}", f"D{stage}{side}"
            devices.append(mos(f"MN{stage}{side}", "nfet_01v8_lvt", drain, gate, tail, "VSS",
                               size(f"pair{stage}"), reason(f"pair{stage}"), fingers=2))
            devices.append(mos(f"ML{stage}{side}", "pfet_01v8_lvt", drain, drain, "VDD", "VDD",
                               size(f"load{stage}"), reason(f"load{stage}")))
            devices.append(mos(f"MZ{stage}{side}", "nfet_03v3_nvt", gate, f"AZ{stage}", f"VL{stage}", "VSS",
                               size("clamp"), reason("clamp")))

    # coupling capacitors; two inverting stages, so D2A drives OUTN
    for side in "AB":
        devices.append(cap(f"CC1{side}", f"G2{side}", f"D1{side}", size("c_couple"), reason("c_couple")))
    devices.append(cap("CC2A", "OUTN", "D2A", size("c_out"), reason("c_out")))
    devices.append(cap("CC2B", "OUTP", "D2B", size("c_out"), reason("c_out")))
    for node, side in (("OUTP", "A"), ("OUTN", "B")):
        devices.append(mos(f"MZO{side}", "nfet_01v8_lvt", node, "AZ2", "VCM", "VSS", size("clamp_out"),
                           reason("clamp_out")))

    return schematic("preamp.sch", "Auto-zeroed two-stage diode-loaded preamplifier", GENERATOR, ports,
                     devices)


def main(target):
    (target / "preamp.sch").write_text(preamp())


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "cells")
