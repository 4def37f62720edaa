#!/usr/bin/env python3
# ============================================================================
# noise.py   Equivalent noise charge of the column at 70 C
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vouscan import bench, noise                              # noqa: E402
from vouscan.waveforms import MeasurementError, read_ascii_raw  # noqa: E402

SWEEP = "dec 20 1 1e10 1"

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

COMMON = """\
.include {header}
.include {netlist}
.include {root}/benches/sense_diode.inc
.option gmin=1e-15 abstol=1e-16
vdd vdd 0 {vdd}
xbias vdd 0 vrst vclamp vload vfb vbn vbc vbp vcm bias
"""

# One pixel read on the column line with its three neighbours idle; the
# discriminator loads the line in its amplifying state (auto-zero gates at
# VCM, as in the discriminator deck below).
PIXEL = COMMON + """\
dsense0 0 sense0 sense_diode
dsense1 0 sense1 sense_diode
dsense2 0 sense2 sense_diode
dsense3 0 sense3 sense_diode
iin sense0 0 dc 0 ac 1
vsel sel 0 {vdd}
voff off 0 0
vclampg clampg 0 {clamp}
xpix0 vdd 0 sense0 off high off clampg sel vrst vclamp vload vfb col pixel
xpix1 vdd 0 sense1 off high off off off vrst vclamp vload vfb col pixel
xpix2 vdd 0 sense2 off high off off off vrst vclamp vload vfb col pixel
xpix3 vdd 0 sense3 off high off off off vrst vclamp vload vfb col pixel
xsink col vbn vbc 0 column_sink
cw_col col 0 26f
vthr thr 0 0.6
vhigh high 0 {vdd}
xpre vdd 0 col thr thr vcm high off high outp outn vbp vcm preamp
xlat vdd 0 outp outn off q qb latch
.control
set num_threads=1
noise v(col) iin {sweep}
setplot noise1
set filetype=ascii
write {name}.raw
.endc
.end
"""

# The discriminator alone, its input driven through the follower's output
# resistance, in the auto-zero or the amplifying state. When amplifying, the
# auto-zero switches' gates sit at VCM and not at VSS: their subthreshold
# conduction (a pole near 100 Hz, far below the weighting's passband) then
# holds the floating inputs at their clamp levels for the operating point,
# which junction leakage alone would not. The division of the input
# capacitor against the first stage's gate is taken from an AC run.
DISCRIMINATOR = COMMON + """\
vin src 0 dc {vin} ac 1
rin src col 15k
cw_col col 0 26f
vthr thr 0 0.6
voff off 0 0
vhigh high 0 {vdd}
xpre vdd 0 col thr thr {az} {azb} off high outp outn vbp vcm preamp
xlat vdd 0 outp outn off q qb latch
.control
set num_threads=1
noise {output} vin {sweep}
setplot noise1
set filetype=ascii
write {name}.raw
ac dec 20 1 1e10
let division = vecmax(mag(v(xpre.g1a)) / mag(v(col)))
echo "division = $&division"
.endc
.end
"""


def simulate(name, template, **values):
    run = Path(os.environ["SIGNOFF_DIR"])
    text = f"* {name}: noise deck\n" + template.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=ROOT, vdd=os.environ["SIGNOFF_VDD"], sweep=SWEEP, name=name, **values)
    log = bench.ngspice(run, name, text, timeout=900)
    raw = read_ascii_raw(run / f"{name}.raw")
    for key, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", log, re.MULTILINE):
        raw[key] = float(value)
    return raw


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

# Devices of the read pixel by role, as named in the pixel's schematic. The
# discriminator's own noise on the column line is left out of the pixel deck,
# because its decks below count it.
FOLLOWER = ("xpix0.xm10.", "xpix0.xm11.")
CLAMP_SWITCH = ("xpix0.xm9.",)


def pixel_groups():
    return {
        "shot": lambda path: path == "dsense0",
        "follower_sink": lambda path: path.startswith(FOLLOWER + ("xsink.",)),
        "clamp": lambda path: path.startswith(CLAMP_SWITCH),
        "pixel": lambda path: path.startswith("xpix0."),
        "bias": lambda path: path.startswith("xbias."),
        "column": lambda path: path.startswith(("xpix1.", "xpix2.", "xpix3.", "dsense")),
        "discriminator": lambda path: path.startswith(("xpre.", "xlat.")),
    }


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def main():
    vdd = os.environ["SIGNOFF_VDD"]
    read = simulate("pixel_read", PIXEL, clamp=0)
    closed = simulate("pixel_clamp_closed", PIXEL, clamp=vdd)
    amplify = simulate("discriminator_amplify", DISCRIMINATOR, az="vcm", azb="high", vin=0.5,
                       output="v(outp,outn)")
    autozero = simulate("discriminator_autozero", DISCRIMINATOR, az="high", azb="off", vin=0.5,
                        output="v(outp,outn)")
    inputs = simulate("discriminator_inputs", DISCRIMINATOR, az="high", azb="off", vin=0.5,
                      output="v(xpre.g1a,xpre.g1b)")

    frequency = read["frequency"]
    if not np.array_equal(frequency, amplify["frequency"]):
        raise MeasurementError("the pixel and discriminator decks differ in frequency")
    volts_per_electron = noise.charge_gain(frequency, read["onoise_spectrum"] / read["inoise_spectrum"])

    # The decision sees the column line through the preamplifier, whose
    # normalised response band-limits both the pixel and the column terms.
    response = amplify["onoise_spectrum"] / amplify["inoise_spectrum"]
    gain = float(np.max(response))
    band = (response / gain) ** 2
    four = noise.four_sample_weight(frequency) * band
    two = noise.two_sample_weight(frequency) * band

    groups = noise.group_spectra(noise.device_spectra(read), pixel_groups())
    variance = {
        "pixel_thermal": noise.weighted_variance(frequency, groups["pixel"][0], four),
        "pixel_flicker": noise.weighted_variance(frequency, groups["pixel"][1], four),
        "shot": noise.weighted_variance(frequency, np.hypot(*groups["shot"]), four),
        "bias": noise.weighted_variance(frequency, np.hypot(*groups["bias"]), four),
        "follower_sink": noise.weighted_variance(
            frequency, np.hypot(np.hypot(*groups["follower_sink"]), np.hypot(*groups["column"])), two),
    }

    # The clamp switch's kT/C is frozen at each of the two releases
    closed_groups = noise.group_spectra(noise.device_spectra(closed), pixel_groups())
    ones = np.ones_like(closed["frequency"])
    variance["clamp_ktc"] = 2 * noise.weighted_variance(
        closed["frequency"], np.hypot(*closed_groups["clamp"]), ones)

    # Discriminator: what auto-zero freezes, referred to the input by the
    # preamplifier's mid-band gain, and its own noise over read to latch
    variance["discriminator_ktc"] = noise.weighted_variance(
        autozero["frequency"], autozero["onoise_spectrum"], np.ones_like(autozero["frequency"])) / gain ** 2
    # The input capacitors' kT/C is frozen on the first stage's gates when
    # auto-zero opens; output offset storage would cancel part of it, which
    # is not credited here.
    if "division" not in amplify or not 0 < amplify["division"] <= 1:
        raise MeasurementError("no input capacitor division from the discriminator deck")
    variance["input_ktc"] = noise.weighted_variance(
        inputs["frequency"], inputs["onoise_spectrum"], np.ones_like(inputs["frequency"])) \
        / amplify["division"] ** 2
    variance["preamplifier"] = noise.weighted_variance(
        amplify["frequency"], amplify["onoise_spectrum"], noise.two_sample_weight(amplify["frequency"])) / gain ** 2

    for name, value in variance.items():
        print(f"enc_{name}_e = {noise.enc_electrons(value, volts_per_electron):.3f}")
    print(f"cg_at_column_uv_per_e = {volts_per_electron * 1e6:.3f}")
    print(f"preamplifier_gain = {gain:.2f}")
    print(f"input_division = {amplify['division']:.3f}")
    print(f"enc_e = {noise.enc_electrons(sum(variance.values()), volts_per_electron):.3f}")


if __name__ == "__main__":
    bench.entry(main, "noise")
