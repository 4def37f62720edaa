# ============================================================================
# model.py   Error and noise model of the column's hit decision
# ============================================================================

from dataclasses import dataclass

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
    offset_sigma_mv       sigma of that offset over mismatch samples
    pedestal_mv           systematic rise of the column line in an empty row
    """
    gain_column_uv_per_e: float
    noise_e: float
    offset_mv: float
    offset_sigma_mv: float
    pedestal_mv: float

    def __post_init__(self):
        values = (self.gain_column_uv_per_e, self.noise_e, self.offset_mv,
                  self.offset_sigma_mv, self.pedestal_mv)
        if not all(np.isfinite(values)):
            raise MeasurementError("a channel parameter is not finite")
        if self.gain_column_uv_per_e <= 0 or self.noise_e <= 0 or self.offset_sigma_mv < 0:
            raise MeasurementError("gain and noise must be positive, offset sigma not negative")

    def to_electrons(self, millivolts):
        return millivolts * 1e3 / self.gain_column_uv_per_e


# ----------------------------------------------------------------------------
# Single pixel
# ----------------------------------------------------------------------------

def switching_point_e(channel, threshold_mv):
    """Charge at which a pixel's decision is a hit half of the time.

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

def column_offsets_mv(channel, columns, seed):
    """One discriminator offset a column, shared by its four pixels."""
    if columns < 1:
        raise MeasurementError("a population needs at least one column")
    draw = np.random.default_rng(seed).standard_normal(columns)
    offsets = channel.offset_mv + channel.offset_sigma_mv * draw
    return np.repeat(offsets, PIXELS_PER_COLUMN)


def threshold_for_efficiency(channel, offsets_mv, charge_e=HIT_E, efficiency=EFFICIENCY):
    """Highest common threshold (mV on the column line) at which every pixel
    detects `charge_e` with at least `efficiency`."""
    margin_e = norm.ppf(efficiency) * channel.noise_e
    worst_mv = float(np.max(offsets_mv))
    return (charge_e - margin_e) * channel.gain_column_uv_per_e * 1e-3 - worst_mv - channel.pedestal_mv


def fake_hit_probability(channel, offsets_mv, threshold_mv):
    """Worst pixel's probability per frame of a hit decision with no charge."""
    switching_e = channel.to_electrons(threshold_mv + np.min(offsets_mv) + channel.pedestal_mv)
    return float(norm.sf(switching_e / channel.noise_e))


def efficiency_at(channel, offsets_mv, threshold_mv, charge_e=HIT_E):
    """Worst pixel's probability of detecting `charge_e`."""
    switching_e = channel.to_electrons(threshold_mv + np.max(offsets_mv) + channel.pedestal_mv)
    return float(s_curve(charge_e, switching_e, channel.noise_e))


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
