# ============================================================================
# noise.py   Sampling weights and integration of .noise spectra
# ============================================================================

import numpy as np

from vouscan.waveforms import MeasurementError

ELECTRON = 1.602176634e-19

# Sampling instants of one decision, counted from the previous clamp release.
# The latch decides in the last phase of the clamp window, so its sample is
# the clamp level and not the pixel output: the pixel output is sampled at
# the previous release and at the read only.
T_READ = 712.5e-9
T_STORE = 725e-9
T_LATCH = 787.5e-9
T_READ_TO_LATCH = T_LATCH - T_READ

# The stage outputs are stored when the inner clamps open, one phase after
# the read, so the preamplifier's own noise is sampled over this interval.
T_STORE_TO_LATCH = T_LATCH - T_STORE


def two_sample_weight(frequency, interval=T_READ_TO_LATCH):
    """|H|^2 of a difference of two samples `interval` apart."""
    omega = 2 * np.pi * np.asarray(frequency)
    return np.abs(1 - np.exp(-1j * omega * interval)) ** 2


def weighted_variance(frequency, density, weight):
    """Integral of density^2 * weight over frequency (density in V/rtHz, one-sided)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    weight = np.asarray(weight, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 10:
        raise MeasurementError("a noise spectrum needs at least 10 points")
    if density.shape != frequency.shape or weight.shape != frequency.shape:
        raise MeasurementError("spectrum and weight differ in length")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency does not increase")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise MeasurementError("noise density not finite and positive")
    return float(np.trapezoid(density ** 2 * weight, frequency))


def charge_gain(frequency, transimpedance):
    """Volts per electron of a charge step, from |Z(f)| of a current into the
    sensing node: the mid-band plateau of 2 pi f |Z|."""
    frequency = np.asarray(frequency, dtype=float)
    plateau = 2 * np.pi * frequency * np.asarray(transimpedance, dtype=float)
    if not np.all(np.isfinite(plateau)):
        raise MeasurementError("transimpedance not finite")
    return float(np.max(plateau)) * ELECTRON


def enc_electrons(variance_v2, volts_per_electron):
    if volts_per_electron <= 0:
        raise MeasurementError("conversion gain must be positive")
    if variance_v2 < 0:
        raise MeasurementError("negative noise variance")
    return float(np.sqrt(variance_v2) / volts_per_electron)


def device_spectra(raw):
    """Each noisy device's output density and its flicker part, keyed by its
    instance path (x1.xm2.m..., d1, x3.xr1.x0.rbody)."""
    names = [name for name in raw if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = [name for name in names
              if not any(name != other and name.startswith(other) and name[len(other)] in "._"
                         for other in names)]
    if not totals:
        raise MeasurementError("no device noise in the spectrum (pts_per_summary unset?)")
    devices = {}
    for name in totals:
        flicker = raw.get(name + ".1overf", raw.get(name + "_1overf"))
        if flicker is None:
            flicker = np.zeros_like(raw[name])
        path = name[len("onoise"):].lstrip("._")
        if len(path) > 2 and path[1] == "." and path[0].isalpha():
            path = path[2:]
        devices[path.lower()] = (np.asarray(raw[name]), np.asarray(flicker))
    return devices


def group_spectra(devices, groups):
    """Sum devices into named groups in power. `groups` maps a group name to a
    predicate on the device path; the first match wins, and every device
    must match one. Returns name -> (thermal density, flicker density)."""
    power = {name: [0.0, 0.0] for name in groups}
    for path, (total, flicker) in devices.items():
        group = next((name for name, match in groups.items() if match(path)), None)
        if group is None:
            raise MeasurementError(f"noise of {path} belongs to no group")
        power[group][0] = power[group][0] + np.maximum(total ** 2 - flicker ** 2, 0.0)
        power[group][1] = power[group][1] + flicker ** 2
    return {name: (np.sqrt(thermal), np.sqrt(flicker)) for name, (thermal, flicker) in power.items()}


# ----------------------------------------------------------------------------
# Devices by connection
# ----------------------------------------------------------------------------

def switch_paths(netlist, cell, instance, gates, channels):
    """Noise paths (INSTANCE.DEVICE.) of the transistors of subcircuit `cell`
    whose gate is on one of `gates` and whose drain or source is on one of
    `channels`. Devices are found by their connections, because an extracted
    layout renames them."""
    lines = []
    for line in netlist.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    gates = {net.lower() for net in gates}
    channels = {net.lower() for net in channels}
    inside, seen, found = False, False, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            seen = seen or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(words) >= 6 and "fet" in words[5].lower():
            drain, gate, source = (net.lower() for net in words[1:4])
            if gate in gates and (drain in channels or source in channels):
                found.append(f"{instance}.{keyword}.")
    if not seen:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    if not found:
        raise MeasurementError(f"no transistor of {cell} switches {', '.join(sorted(channels))}")
    return tuple(found)
