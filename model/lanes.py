# Sixteen-lane bit model
import math

import numpy as np

from model.card import BANDS, CODES, SAMPLERS, TAPS, Card, CardError
from model.card import load as load_card
from model.card import parse as parse_card

MAGNITUDE_MAX = 15
SIGN_BIT = 0x10
MID_SCALE = SIGN_BIT


def trim_shift_mv(code, card):
    """Threshold shift of a 5-bit sign-magnitude trim code (t4 = 1 raises the threshold)."""
    if not 0 <= code < 32:
        raise ValueError(f"trim code {code} is not a 5-bit code")
    magnitude = code & MAGNITUDE_MAX
    top = card.trim_up_mv if code & SIGN_BIT else card.trim_down_mv

    # The DAC compresses: its first step is the measured LSB and its full code reaches the measured range.
    fraction = magnitude / MAGNITUDE_MAX
    shift = card.trim_lsb_mv * magnitude + (top - card.trim_lsb_mv * MAGNITUDE_MAX) * fraction ** 2
    return shift if code & SIGN_BIT else -shift


def wrap_ui(phase):
    """Phase folded into [-0.5, 0.5) UI."""
    return (phase + 0.5) % 1.0 - 0.5


def q_function(z):
    return 0.5 * math.erfc(z / math.sqrt(2))


def beat_mhz(detune_mhz, lock_mhz):
    """Beat of an injected ring against f_inj, for detune = f_inj - f_free and lock = half the lock range."""
    if not (math.isfinite(detune_mhz) and math.isfinite(lock_mhz)):
        raise ValueError(f"detune {detune_mhz} MHz and lock range {lock_mhz} MHz must be finite")
    if lock_mhz < 0:
        raise ValueError(f"lock range {lock_mhz} MHz is negative")
    excess = detune_mhz * detune_mhz - lock_mhz * lock_mhz
    return math.sqrt(excess) if excess > 0 else 0.0


LANE_KEYS = {"skew_ui", "offsets_mv", "f_shift_mhz", "band_scale", "lock_mhz", "window_ui", "noise_mv", "clock"}


class Lane:
    """One receive lane: its ring, its clock path, its samplers and its data window."""

    def __init__(self, card, index, skew_ui, offsets_mv, f_shift_mhz=0.0, band_scale=1.0, lock_mhz=None,
                 window_ui=None, noise_mv=None, clock=True):
        self.card = card
        self.index = index
        self.skew_ui = float(skew_ui)
        self.offsets_mv = [float(value) for value in offsets_mv]
        if len(self.offsets_mv) != SAMPLERS:
            raise ValueError(f"lane {index} needs {SAMPLERS} sampler offsets")
        self.f_shift_mhz = float(f_shift_mhz)
        self.band_scale = float(band_scale)
        self.lock_override = lock_mhz
        self.window_ui = card.window_ui if window_ui is None else float(window_ui)
        self.noise_mv = card.noise_mv if noise_mv is None else float(noise_mv)
        self.clock = bool(clock)
        self._fit = self._fit_asin()

    # ring
    def free_running_mhz(self, band, code):
        self._check_codes(band, code)
        card = self.card
        frequency = float(np.interp(code, card.free_codes[band], card.free_mhz[band]))

        # Scale the spacing of the bands about the curve band, as a steeper band DAC would.
        if self.band_scale != 1.0:
            middle = CODES // 2
            reference = card.curve_band
            spacing = (np.interp(middle, card.free_codes[band], card.free_mhz[band])
                       - np.interp(middle, card.free_codes[reference], card.free_mhz[reference]))
            frequency += (self.band_scale - 1.0) * float(spacing)
        return frequency + self.f_shift_mhz

    def lock_mhz(self, band):
        if self.lock_override is not None:
            return float(self.lock_override)
        card = self.card
        if band in card.lock_mhz:
            return card.lock_mhz[band]

        # Scale the curve band's lock range with the ring's frequency in bands that were not measured.
        reference = self.card.curve_band
        middle = CODES // 2
        ratio = self.free_running_mhz(band, middle) / self.free_running_mhz(reference, middle)
        return card.lock_mhz[reference] * ratio

    def code_at(self, band, frequency_mhz):
        """Fractional code whose free-running frequency is frequency_mhz, or None outside the codes."""
        values = [self.free_running_mhz(band, code) for code in range(CODES)]
        if not min(values) <= frequency_mhz <= max(values):
            return None
        return float(np.interp(frequency_mhz, values, np.arange(CODES)))

    def lock_centre_mhz(self):
        """Free-running frequency on the card's curves at the centre of the lock range, in every band. It
        differs from f_inj by the pull between the ring bench's load and the lane's."""
        return self.card.lock_centre_mhz

    def x(self, band, code):
        lock = self.lock_mhz(band)
        if lock <= 0:
            return math.inf
        return (self.lock_centre_mhz() - self.free_running_mhz(band, code)) / lock

    def locked(self, band, code, ien=True, clock=None):
        clock = self.clock if clock is None else clock
        return bool(ien) and clock and abs(self.x(band, code)) < 1.0

    def ring_mhz(self, band, code, ien=True, clock=None):
        """Mean frequency of the ring. Injected but outside lock, it is pulled towards f_inj and beats."""
        clock = self.clock if clock is None else clock
        free = self.free_running_mhz(band, code)
        if not (ien and clock):
            return free
        detune = self.lock_centre_mhz() - free
        return self.card.f_inj_mhz - math.copysign(beat_mhz(detune, self.lock_mhz(band)), detune)

    # clock path
    def _fit_asin(self):
        card = self.card
        asin_x = np.array([math.asin(max(-1.0, min(1.0, self._curve_x(code)))) for code in card.curve_codes])
        design = np.column_stack([np.ones_like(asin_x), asin_x])
        coefficients, *_ = np.linalg.lstsq(design, card.d_ck_ps, rcond=None)
        return coefficients

    def _curve_x(self, code):
        card = self.card
        frequency = float(np.interp(code, card.free_codes[card.curve_band], card.free_mhz[card.curve_band]))
        return (card.lock_centre_mhz - frequency) / card.lock_mhz[card.curve_band]

    def tap_delay_ps(self, band, code, tap):
        """Clock pad crossing to the decision instant of one tap's sampler, for a locked code."""
        if not self.locked(band, code, True, True):
            raise ValueError(f"lane {self.index}: band {band} code {code} does not lock, so it has no phase")
        card = self.card
        codes = card.curve_codes
        simulated = band == card.curve_band and self.f_shift_mhz == 0 and self.lock_override is None \
            and self.band_scale == 1.0
        if simulated and codes[0] <= code <= codes[-1]:
            return float(np.interp(code, codes, card.d_ck_ps[:, tap]))
        offset, gain = self._fit[:, tap]
        return float(offset + gain * math.asin(self.x(band, code)))

    @staticmethod
    def sampler_tap(rot, sampler):
        return 2 * sampler + (1 if rot else 0)

    def sampling_ui(self, band, code, rot, sampler):
        """Decision instant against lane 0's window centre, less this lane's skew, in UI (not folded)."""
        card = self.card
        delay = self.tap_delay_ps(band, code, self.sampler_tap(rot, sampler))
        return (delay - card.centre_ps) / card.ui_ps - self.skew_ui

    def bit_and_phase(self, band, code, rot, sampler):
        """Index of the bit that a sampler decides and its distance from that bit's window centre (UI)."""
        position = self.sampling_ui(band, code, rot, sampler)
        bit = math.floor(position + 0.5)
        return bit, position - bit

    def centre_error_ui(self, band, code, rot):
        """Worst sampler's distance from the centre of its error-free window."""
        return max(abs(self.bit_and_phase(band, code, rot, sampler)[1]) for sampler in range(SAMPLERS))

    # decisions
    def residual_mv(self, sampler, trim):
        return self.offsets_mv[sampler] + trim_shift_mv(trim, self.card)

    def one_probability(self, sampler, trim):
        """Chance that a sampler decides 1 with din at vref (cal_mux on)."""
        margin = -self.residual_mv(sampler, trim)
        if self.noise_mv == 0:
            return 1.0 if margin > 0 else 0.0
        return 1.0 - q_function(margin / self.noise_mv)

    def error_probability(self, band, code, rot, sampler, trim, ien=True):
        """Chance that a mission decision is wrong (0.5 outside the window or unlocked)."""
        if not self.locked(band, code, ien):
            return 0.5
        phase = self.bit_and_phase(band, code, rot, sampler)[1]
        if abs(phase) >= self.window_ui / 2:
            return 0.5
        margin = self.card.height_mv / 2 - abs(self.residual_mv(sampler, trim))
        if margin <= 0:
            return 0.5
        if self.noise_mv == 0:
            return 0.0
        return q_function(margin / self.noise_mv)

    def cal_decisions(self, sampler, trim, count, rng):
        return (rng.random(count) < self.one_probability(sampler, trim)).astype(np.uint8)

    def _check_codes(self, band, code):
        if not 0 <= band < BANDS or not 0 <= code < CODES:
            raise ValueError(f"lane {self.index}: band {band} or code {code} is out of range")


def build_lanes(card, overrides=None, seed=None):
    """The card's lanes, skews and offsets drawn from its seed, then any per-lane overrides."""
    overrides = overrides or {}
    rng = np.random.default_rng(card.seed if seed is None else seed)
    skews = rng.uniform(-card.skew_limit_ui, card.skew_limit_ui, card.lanes)
    skews[0] = 0.0
    offsets = rng.normal(0.0, card.offset_sigma_mv, (card.lanes, SAMPLERS))
    offsets[0] = card.lane0_offsets_mv
    lanes = []
    for index in range(card.lanes):
        settings = dict(skew_ui=skews[index], offsets_mv=offsets[index])
        extra = overrides.get(index, {})
        unknown = set(extra) - LANE_KEYS
        if unknown:
            raise ValueError(f"lane {index}: unknown settings {sorted(unknown)}")
        settings.update(extra)
        lanes.append(Lane(card, index, **settings))
    return lanes


def calibrate(one_probability, decisions=64):
    """The logic's offset calibration on a noiseless sampler: final trim code and the range flag.

    one_probability(trim) gives the chance of a 1 with din at vref. Decisions are taken as their
    expected count, so the result is that of a sampler without noise.
    """
    def majority(trim):
        ones = round(one_probability(trim) * decisions)
        return 1 if ones > decisions - ones else 0

    side = majority(MID_SCALE)
    trim = SIGN_BIT if side else 0
    for bit in (8, 4, 2, 1):
        if majority(trim | bit) == side:
            trim |= bit

    # Every bit kept means the majority never turned, so the rail code stays and is flagged.
    return trim, (trim & MAGNITUDE_MAX) == MAGNITUDE_MAX
