#!/usr/bin/env python3
# ============================================================================
# latch.py   Writes cells/latch.sch
# ============================================================================

import sys
from pathlib import Path

from schematic import cap, mos, res, schematic

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "cells/generators/latch.py"

# ----------------------------------------------------------------------------
# Sizes, W / L in um
# ----------------------------------------------------------------------------

# The layout draws the input pair as two units of 4 x 4 um fingers per side,
# the regeneration pairs as two units of 2 x 2 um (PMOS) and 2 x 1 um (NMOS)
# fingers, and the tail as two 4 um devices.
SIZES = {
    "inv_p":        (1, 0.15),
    "inv_n":        (0.5, 0.15),
    "latch_tail":   (8, 0.15),
    "latch_in":     (32, 0.5),
    "regen_p":      (8, 0.3),
    "regen_n":      (4, 0.3),
    "reset":        (0.42, 0.15),
    "buf_p":        (0.84, 0.15),
    "buf_n":        (0.42, 0.15),
    "nand_p":       (0.84, 0.15),
    "nand_n":       (0.84, 0.15),
}


# ----------------------------------------------------------------------------
# Latch
# ----------------------------------------------------------------------------

def latch():
    ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INN"), ("ipin", "CLK"),
             ("opin", "Q"), ("opin", "QB")]
    devices = []

    # clock inverter
    devices.append(mos("MCP", "pfet_01v8", "CLKB", "CLK", "VDD", "VDD", SIZES["inv_p"], "clock inverter"))
    devices.append(mos("MCN", "nfet_01v8", "CLKB", "CLK", "VSS", "VSS", SIZES["inv_n"], "clock inverter"))

    # StrongARM, PMOS input
    devices.append(mos("MTAIL", "pfet_01v8", "TAIL", "CLKB", "VDD", "VDD", SIZES["latch_tail"],
                       "evaluation switch, wide enough that the input pair sets the current"))
    devices.append(mos("MINP", "pfet_01v8_lvt", "XP", "INP", "TAIL", "VDD", SIZES["latch_in"],
                       "16 um2 for offset, W/L 64 keeps gm/I up at 0.5 V inputs"))
    devices.append(mos("MINN", "pfet_01v8_lvt", "XN", "INN", "TAIL", "VDD", SIZES["latch_in"],
                       "16 um2 for offset, W/L 64 keeps gm/I up at 0.5 V inputs"))
    devices.append(mos("MRPP", "pfet_01v8", "OP", "ON", "XP", "VDD", SIZES["regen_p"],
                       "regeneration, 2.4 um2 for offset, short for speed"))
    devices.append(mos("MRPN", "pfet_01v8", "ON", "OP", "XN", "VDD", SIZES["regen_p"],
                       "regeneration, 2.4 um2 for offset, short for speed"))
    devices.append(mos("MRNP", "nfet_01v8", "OP", "ON", "VSS", "VSS", SIZES["regen_n"],
                       "regeneration, 1.2 um2 for offset, short for speed"))
    devices.append(mos("MRNN", "nfet_01v8", "ON", "OP", "VSS", "VSS", SIZES["regen_n"],
                       "regeneration, 1.2 um2 for offset, short for speed"))
    for node in ("XP", "XN", "OP", "ON"):
        devices.append(mos(f"MR{node}", "nfet_01v8", node, "CLKB", "VSS", "VSS", SIZES["reset"], "reset low"))

    # Buffer both outputs so that the held state never loads OP and ON.
    for node in ("OP", "ON"):
        devices.append(mos(f"MB{node}P", "pfet_01v8", f"{node}B", node, "VDD", "VDD", SIZES["buf_p"],
                           "equal load on OP and ON"))
        devices.append(mos(f"MB{node}N", "nfet_01v8", f"{node}B", node, "VSS", "VSS", SIZES["buf_n"],
                           "equal load on OP and ON"))

    # SR latch
    for out, first, second in (("Q", "ONB", "QB"), ("QB", "OPB", "Q")):
        middle = f"{out}M"
        devices.append(mos(f"MS{out}1", "pfet_01v8", out, first, "VDD", "VDD", SIZES["nand_p"], "NAND pull-up"))
        devices.append(mos(f"MS{out}2", "pfet_01v8", out, second, "VDD", "VDD", SIZES["nand_p"], "NAND pull-up"))
        devices.append(mos(f"MS{out}3", "nfet_01v8", out, first, middle, "VSS", SIZES["nand_n"], "NAND pull-down"))
        devices.append(mos(f"MS{out}4", "nfet_01v8", middle, second, "VSS", "VSS", SIZES["nand_n"],
                           "NAND pull-down"))

    return schematic("latch.sch", "StrongARM latch with SR hold latch", GENERATOR, ports, devices)


def main(target):
    (target / "latch.sch").write_text(latch())


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "cells")
