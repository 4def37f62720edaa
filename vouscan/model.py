# ============================================================================
# model.py   Error and noise model of the column's hit decision
# ============================================================================

import json
import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.stats import norm

from vouscan.waveforms import MeasurementError

ELECTRON = 1.602176634e-19
HIT_E = 820.0
EFFICIENCY = 0.995
PIXELS_PER_COLUMN = 4


@dataclass(frozen=True)
class Channel:
    """One corner's channel, as its block simulations give it.

    gain_column_uv_per_e  signal on the column line per electron
    noise_e               equivalent noise charge, e- rms
    offset_mv             residual offset of the discriminator's own run,
                          signed, as the input fall needed to switch
    offset_sigma_mv       sigma of that offset over discriminator mismatch
    pedestal_mv           systematic rise of the column line in an empty row
    gain_sigma            relative sigma of the gain over pixel mismatch
    pedestal_sigma_mv     sigma of the pedestal over pixel mismatch
    shot_e                leakage shot noise within noise_e, e- rms
    early_gain_ratio      gain of the harder arrival time over the gain
                          above, which is for the arrival that the gain run
                          found the worse
    memory_mv             shift of the decision level in the frame after a
                          hit, signed as the pedestal
    """
    gain_column_uv_per_e: float
    noise_e: float
    offset_mv: float
    offset_sigma_mv: float
    pedestal_mv: float
    gain_sigma: float = 0.0
    pedestal_sigma_mv: float = 0.0
    shot_e: float = 0.0
    early_gain_ratio: float = 1.0
    memory_mv: float = 0.0

    def __post_init__(self):
        values = tuple(asdict(self).values())
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise MeasurementError("a channel parameter is not a finite number")
        if self.gain_column_uv_per_e <= 0 or self.noise_e <= 0:
            raise MeasurementError("gain and noise must be positive")
        if min(self.offset_sigma_mv, self.gain_sigma, self.pedestal_sigma_mv, self.shot_e) < 0:
            raise MeasurementError("a sigma is negative")
        if not 0.5 < self.early_gain_ratio < 1.5:
            raise MeasurementError("early-hit gain ratio outside 0.5 to 1.5")
        if self.shot_e > self.noise_e:
            raise MeasurementError("shot noise larger than the total")
        if self.gain_sigma >= 0.2:
            raise MeasurementError("gain spread of 20% or more leaves the Gaussian model")

    def to_electrons(self, millivolts):
        return millivolts * 1e3 / self.gain_column_uv_per_e

    def save(self, path):
        path.write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            values = json.loads(path.read_text())
            return cls(**{key: float(values[key]) for key in cls.__dataclass_fields__})
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise MeasurementError(f"{path}: not a channel ({error})") from None


def load_runs(folder, corners):
    """{(corner, sample): Channel} of the model runs of a sign-off run, each
    of `corners` at least once; sample 0 is the run without mismatch."""
    found = {}
    for path in sorted(Path(folder).glob("spec/model/*/channel.json")):
        point = re.fullmatch(r"(.+?)(?:_sample_(\d+))?", path.parent.name)
        found[(point.group(1), int(point.group(2) or 0))] = Channel.load(path)
    missing = [corner for corner in corners if not any(key[0] == corner for key in found)]
    if missing:
        raise MeasurementError(f"no model run under {folder} for {', '.join(missing)}")
    return found


@dataclass(frozen=True)
class Population:
    """Pixels of an array, each with its own gain (uV/e- on the column line),
    pedestal and discriminator offset (mV); the offset is its column's. The
    arrival ratio and the memory are common to every pixel."""
    gain_uv_per_e: np.ndarray
    pedestal_mv: np.ndarray
    offset_mv: np.ndarray
    noise_e: float
    early_gain_ratio: float = 1.0
    memory_mv: float = 0.0


# ----------------------------------------------------------------------------
# Single pixel
# ----------------------------------------------------------------------------

def switching_point_e(channel, threshold_mv):
    """Charge at which a nominal pixel's decision is a hit half of the time.

    A hit lowers the column line by Q times the gain; the discriminator
    switches when that fall exceeds the threshold plus its offset, and the
    empty-row pedestal must be overcome as well.
    """
    return channel.to_electrons(threshold_mv + channel.offset_mv + channel.pedestal_mv)


def s_curve(charge_e, switching_e, noise_e):
    """Probability of a hit decision for a collected charge."""
    return norm.cdf((np.asarray(charge_e, dtype=float) - switching_e) / noise_e)


# ----------------------------------------------------------------------------
# Population
# ----------------------------------------------------------------------------

def draw_population(channel, columns, seed):
    """Pixels of `columns` columns of four: per-pixel gain and pedestal,
    one discriminator offset a column."""
    if columns < 1:
        raise MeasurementError("a population needs at least one column")
    pixels = columns * PIXELS_PER_COLUMN
    draw = np.random.default_rng(seed)
    offsets = channel.offset_mv + channel.offset_sigma_mv * draw.standard_normal(columns)
    gains = channel.gain_column_uv_per_e * (1 + channel.gain_sigma * draw.standard_normal(pixels))
    pedestals = channel.pedestal_mv + channel.pedestal_sigma_mv * draw.standard_normal(pixels)
    return Population(gain_uv_per_e=gains, pedestal_mv=pedestals,
                      offset_mv=np.repeat(offsets, PIXELS_PER_COLUMN), noise_e=channel.noise_e,
                      early_gain_ratio=channel.early_gain_ratio, memory_mv=channel.memory_mv)


def harder_arrival_ratio(early_gain, late_gain, taken):
    """Gain of the harder of the two arrival times over that of the arrival
    `taken` ("early" or "late") for the channel's gain, from mean gains of a
    mismatch run that takes both."""
    if taken not in ("early", "late"):
        raise MeasurementError(f"no arrival time {taken!r}")
    if not (early_gain > 0 and late_gain > 0):
        raise MeasurementError("an arrival time shows no gain")
    return min(early_gain, late_gain) / (early_gain if taken == "early" else late_gain)


def switching_points_e(population, threshold_mv):
    """Each pixel's 50% point for a common threshold on the column line, for
    a hit late in the frame and no hit in the frame before."""
    return (threshold_mv + population.offset_mv + population.pedestal_mv) * 1e3 / population.gain_uv_per_e


def hardest_points_e(population, threshold_mv):
    """Each pixel's 50% point for the hit that is hardest to detect: at the
    arrival time with the lower gain, and after a hit where that raises the
    decision level."""
    gain = population.gain_uv_per_e * min(1.0, population.early_gain_ratio)
    pedestal = population.pedestal_mv + max(0.0, population.memory_mv)
    return (threshold_mv + population.offset_mv + pedestal) * 1e3 / gain


def easiest_points_e(population, threshold_mv):
    """Each pixel's 50% point when its empty frame is most easily taken for
    a hit: after a hit where that lowers the decision level."""
    pedestal = population.pedestal_mv + min(0.0, population.memory_mv)
    return (threshold_mv + population.offset_mv + pedestal) * 1e3 / population.gain_uv_per_e


def threshold_for_efficiency(population, charge_e=HIT_E, efficiency=EFFICIENCY):
    """Highest common threshold (mV on the column line) at which every pixel
    detects `charge_e`, collected at any time of the live window, with at
    least `efficiency`."""
    highest_e = charge_e - norm.ppf(efficiency) * population.noise_e
    gain = population.gain_uv_per_e * min(1.0, population.early_gain_ratio)
    pedestal = population.pedestal_mv + max(0.0, population.memory_mv)
    return float(np.min(highest_e * gain * 1e-3 - population.offset_mv - pedestal))


def efficiency_at(population, threshold_mv, charge_e=HIT_E):
    """Worst pixel's probability of detecting `charge_e`."""
    worst = np.max(hardest_points_e(population, threshold_mv))
    return float(s_curve(charge_e, worst, population.noise_e))


def fake_hit_log10(population, threshold_mv):
    """Base-10 logarithm of the worst pixel's probability per frame of a hit
    decision with no charge, taken from the log tail so that it never
    underflows."""
    lowest = np.min(easiest_points_e(population, threshold_mv))
    return float(norm.logsf(lowest / population.noise_e) / math.log(10))


def probability_text(log10):
    """A probability given by its logarithm, written as mantissa and exponent
    even where it lies below the smallest double."""
    exponent = math.floor(log10)
    mantissa = round(10 ** (log10 - exponent), 4)
    if mantissa >= 10:
        # a logarithm just below an integer rounds up to the next decade
        mantissa, exponent = mantissa / 10, exponent + 1
    return f"{mantissa:.4f}e{exponent:+d}"


def common_threshold(populations):
    """Common threshold of one array over several corners: the lowest of the
    corners' own, and the index of the corner that sets it."""
    thresholds = [threshold_for_efficiency(population) for population in populations]
    if not thresholds:
        raise MeasurementError("no corner to set the threshold from")
    worst = int(np.argmin(thresholds))
    return thresholds[worst], worst


# ----------------------------------------------------------------------------
# Noise against frame length
# ----------------------------------------------------------------------------

def noise_for_frame(noise_e, shot_e, frame_s, reference_frame_s=800e-9):
    """Equivalent noise charge when the frame lasts `frame_s`: the leakage
    shot noise grows with the square root of the integration time, the rest
    stays."""
    if shot_e > noise_e:
        raise MeasurementError("shot noise larger than the total")
    scaled = shot_e * np.sqrt(np.asarray(frame_s, dtype=float) / reference_frame_s)
    return np.sqrt(noise_e ** 2 - shot_e ** 2 + scaled ** 2)


def shot_noise_e(leakage_a, frame_s):
    """Shot noise of a leakage current over a frame, in e- rms (sqrt(2 I T / q))."""
    return np.sqrt(2 * leakage_a * np.asarray(frame_s, dtype=float) / ELECTRON)
