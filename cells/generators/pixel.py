#!/usr/bin/env python3
# ============================================================================
# pixel.py   Writes cells/pixel.sch from its size table
# ============================================================================

import sys
from pathlib import Path

FET = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
       'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
       'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0}')

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

# name, model, W, L, drain, gate, source, reason
TRANSISTORS = [
    ("M1", "nfet_01v8_lvt", 1.6, 0.18, "AMP_OUT", "SENSE", "VSS",
     "input, lvt for low 1/f, 0.29 um2 gate, gm 160 uS at 9.3 uA"),
    ("M2", "nfet_03v3_nvt", 1, 0.6, "LOAD_MID", "LOAD_GATE", "AMP_OUT",
     "lower load, native, in series with M12 for 1/f and a low output conductance"),
    ("M3", "nfet_03v3_nvt", 0.42, 0.8, "VLOAD", "VFEED", "LOAD_GATE",
     "load-gate feed, subthreshold, 1.3 to 2.1 nS set by its copies in the bias block through VFEED, native for headroom at ss_cold"),
    ("M4", "nfet_03v3_nvt", 0.42, 0.6, "VLOAD", "PRST", "LOAD_GATE",
     "load gate preset at start-up, native to pass VLOAD, narrow for a small release kick"),
    ("M5", "nfet_01v8_lvt", 0.42, 1, "AMP_OUT", "VFB", "FILTER",
     "feedback, subthreshold, about 5 nS, 10 us with C3"),
    ("M6", "nfet_g5v0d10v5", 0.42, 0.5, "FILTER", "FILTER", "SENSE",
     "forward diode, thick oxide for low junction leakage on SENSE"),
    ("M7", "nfet_01v8", 0.84, 0.15, "AMP_OUT", "RST", "SENSE",
     "row reset of SENSE to the amplifier output, thin oxide conducts at 1.62 V and 0 C, twice the dummy"),
    ("M8", "nfet_01v8", 0.42, 0.15, "VRST", "PRST", "FILTER",
     "filter preset at start-up to VRST, near where the filter node settles"),
    ("M9", "nfet_03v3_nvt", 0.42, 0.6, "VCLAMP", "CLAMP", "CLAMP_NODE",
     "clamp switch, native to pass VCLAMP at ss_cold"),
    ("M10", "nfet_03v3_nvt", 1, 0.6, "FOLLOWER_DRAIN", "CLAMP_NODE", "COL",
     "follower, native, L 0.6 keeps VT above 0"),
    ("M11", "nfet_01v8", 2, 0.15, "VDD", "SEL", "FOLLOWER_DRAIN",
     "row select, wide so follower VDS stays above 0.1 V at ss_cold"),
    ("M12", "nfet_03v3_nvt", 1, 0.6, "VDD", "LOAD_GATE", "LOAD_MID",
     "upper load, native bins stop at L 0.8, so two in series give L 1.2"),
    ("M13", "nfet_01v8", 0.42, 0.15, "SENSE", "RSTB", "SENSE",
     "dummy, half of M7, takes back the release charge when RSTB rises"),
]

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

# name, W, L, plus, minus, reason
CAPACITORS = [
    ("C1", 3, 3, "LOAD_GATE", "AMP_OUT", "bootstrap, about 20 fF, no larger or the reset step leaves the window"),
    ("C2", 7, 7, "AMP_OUT", "CLAMP_NODE", "clamp, about 100 fF"),
    ("C3", 5, 5, "FILTER", "VSS", "filter, about 50 fF"),
    ("C4", 9.8, 9.8, "AMP_OUT", "VSS", "band limit, about 200 fF, sets the thermal noise bandwidth"),
]

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "SENSE"), ("ipin", "RST"),
         ("ipin", "RSTB"), ("ipin", "PRST"), ("ipin", "CLAMP"), ("ipin", "SEL"), ("ipin", "VRST"), ("ipin", "VCLAMP"),
         ("ipin", "VLOAD"), ("ipin", "VFB"), ("ipin", "VFEED"), ("opin", "COL")]

BANNER = ("============================================================\n"
          "pixel.sch   Self-biased feedback pixel with clamp and follower\n"
          "============================================================")


def schematic():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    label = 0

    def pin(x, y, net):
        nonlocal label
        label += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label} lab={net}}}")

    for index, (name, model, width, length, drain, gate, source, reason) in enumerate(TRANSISTORS):
        x, y = (index % 4) * 400, (index // 4) * 300
        lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length} W={width} nf=1 "
                     f"mult=1 model={model} spiceprefix=X\n{FET}")
        lines.append(f"T {{{reason}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")
        pin(x + 20, y - 30, drain)
        pin(x - 20, y, gate)
        pin(x + 20, y + 30, source)
        pin(x + 20, y, "VSS")

    for index, (name, width, length, plus, minus, reason) in enumerate(CAPACITORS):
        x, y = index * 400, 900
        lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                     f"W={width} L={length} MF=1 spiceprefix=X}}")
        lines.append(f"T {{{reason}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")
        pin(x, y - 30, plus)
        pin(x, y + 30, minus)

    for index, (kind, net) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} 1800 {index * 20} 0 0 {{name=p{index + 1} lab={net}}}")

    # Banner and origin go last, so the line numbers of the devices above stay
    # where the planted-fault patches expect them.
    lines.append(f"T {{{BANNER}}} 0 -400 0 0 0.4 0.4 {{}}")
    lines.append("T {generated by cells/generators/pixel.py} 0 -250 0 0 0.3 0.3 {}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[1] / "pixel.sch"
    target.write_text(schematic())
