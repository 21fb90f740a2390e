# Lane card
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LANES = 16
SAMPLERS = 4
TAPS = 8
BANDS = 8
CODES = 64
SKEW_LIMIT_UI = 0.2


class CardError(ValueError):
    pass


def _number(table, key, where, positive=False):
    if key not in table:
        raise CardError(f"lane card: {where} has no key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CardError(f"lane card: {where}.{key} is not a number ({value!r})")
    if positive and value <= 0:
        raise CardError(f"lane card: {where}.{key} must be positive ({value!r})")
    return float(value)


def _table(table, key, where):
    if key not in table:
        raise CardError(f"lane card: {where} has no key '{key}'")
    if not isinstance(table[key], dict):
        raise CardError(f"lane card: {where}.{key} is not a table")
    return table[key]


def _numbers(table, key, where, length=None):
    if key not in table:
        raise CardError(f"lane card: {where} has no key '{key}'")
    values = table[key]
    if not isinstance(values, list) or not values:
        raise CardError(f"lane card: {where}.{key} is not a list of numbers")
    if length is not None and len(values) != length:
        raise CardError(f"lane card: {where}.{key} has {len(values)} entries, not {length}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CardError(f"lane card: {where}.{key} holds {value!r}, not a number")
    return [float(value) for value in values]


def _codes(table, key, where):
    values = _numbers(table, key, where)
    if any(value != int(value) or not 0 <= value < CODES for value in values):
        raise CardError(f"lane card: {where}.{key} holds a code outside 0..{CODES - 1}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise CardError(f"lane card: {where}.{key} is not strictly increasing")
    return [int(value) for value in values]


@dataclass
class Card:
    corner: str
    ui_ps: float
    f_inj_mhz: float
    seed: int
    lanes: int
    skew_limit_ui: float
    free_codes: dict
    free_mhz: dict
    lock_mhz: dict
    curve_band: int
    lock_centre_mhz: float
    curve_codes: list
    d_ck_ps: np.ndarray
    centre_ps: float
    window_ui: float
    height_mv: float
    noise_mv: float
    jitter_ps: float
    offset_sigma_mv: float
    lane0_offsets_mv: list
    trim_lsb_mv: float
    trim_up_mv: float
    trim_down_mv: float


def parse(data):
    """Check every key of a lane card and return it as a Card."""
    if not isinstance(data, dict):
        raise CardError("lane card: the file does not hold a JSON object")
    if not isinstance(data.get("corner"), str):
        raise CardError("lane card: 'corner' is missing or not a string")
    lanes = _number(data, "lanes", "card", positive=True)
    seed = _number(data, "seed", "card")
    if lanes != int(lanes) or seed != int(seed):
        raise CardError("lane card: 'lanes' and 'seed' must be whole numbers")
    if lanes != LANES:
        raise CardError(f"lane card: 'lanes' must be {LANES}, not {lanes:g}")

    ring = _table(data, "ring", "card")
    free = _table(ring, "free_running", "ring")
    free_codes, free_mhz = {}, {}
    for band in range(BANDS):
        entry = _table(free, str(band), "ring.free_running")
        where = f"ring.free_running.{band}"
        free_codes[band] = _codes(entry, "codes", where)
        free_mhz[band] = _numbers(entry, "f_mhz", where, len(free_codes[band]))
        if len(free_codes[band]) < 2:
            raise CardError(f"lane card: {where} needs at least two codes")
    lock_table = _table(ring, "lock_mhz", "ring")
    lock_mhz = {int(band): _number(lock_table, band, "ring.lock_mhz", positive=True) for band in lock_table}
    if not lock_mhz:
        raise CardError("lane card: ring.lock_mhz names no band")
    curve_band = _number(ring, "curve_band", "ring")
    if curve_band not in lock_mhz:
        raise CardError(f"lane card: ring.curve_band {curve_band:g} has no lock range in ring.lock_mhz")

    f_inj_mhz = _number(data, "f_inj_mhz", "card", positive=True)
    lock_centre_mhz = _number(ring, "lock_centre_mhz", "ring", positive=True)
    curve_codes = _codes(ring, "curve_codes", "ring")
    if "d_ck_ps" not in ring or not isinstance(ring["d_ck_ps"], list) or len(ring["d_ck_ps"]) != len(curve_codes):
        raise CardError("lane card: ring.d_ck_ps must hold one row of taps per curve code")
    rows = [_numbers({"row": row}, "row", "ring.d_ck_ps", TAPS) for row in ring["d_ck_ps"]]
    if len(curve_codes) < 3:
        raise CardError("lane card: ring.curve_codes needs at least three codes to fit the asin law")

    data_table = _table(data, "data", "card")
    sampler = _table(data, "sampler", "card")
    card = Card(
        corner=data["corner"],
        ui_ps=_number(data, "ui_ps", "card", positive=True),
        f_inj_mhz=f_inj_mhz,
        seed=int(seed),
        lanes=int(lanes),
        skew_limit_ui=_number(data, "skew_limit_ui", "card"),
        free_codes=free_codes,
        free_mhz=free_mhz,
        lock_mhz=lock_mhz,
        curve_band=int(curve_band),
        lock_centre_mhz=lock_centre_mhz,
        curve_codes=curve_codes,
        d_ck_ps=np.array(rows),
        centre_ps=_number(data_table, "centre_ps", "data"),
        window_ui=_number(data_table, "window_ui", "data", positive=True),
        height_mv=_number(data_table, "height_mv", "data", positive=True),
        noise_mv=_number(data_table, "noise_mv", "data"),
        jitter_ps=_number(data_table, "jitter_ps", "data"),
        offset_sigma_mv=_number(sampler, "offset_sigma_mv", "sampler"),
        lane0_offsets_mv=_numbers(sampler, "lane0_offsets_mv", "sampler", SAMPLERS),
        trim_lsb_mv=_number(sampler, "trim_lsb_mv", "sampler", positive=True),
        trim_up_mv=_number(sampler, "trim_up_mv", "sampler", positive=True),
        trim_down_mv=_number(sampler, "trim_down_mv", "sampler", positive=True),
    )
    if not 0 < card.window_ui < 1:
        raise CardError("lane card: data.window_ui must lie between 0 and 1 UI")
    if card.noise_mv < 0 or card.offset_sigma_mv <= 0 or card.skew_limit_ui < 0:
        raise CardError("lane card: noise and skew limit must not be negative, offset sigma must be positive")
    return card


def load(path):
    """The card at path as a Card."""
    return parse(read(path))


def check(data):
    """The card's JSON object itself, once parse has accepted it."""
    parse(data)
    return data


def write(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(check(data), indent=2) + "\n")
    return path


def read(path):
    """The card's JSON object, checked as load checks it."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except FileNotFoundError:
        raise CardError(f"lane card {path} does not exist") from None
    except json.JSONDecodeError as error:
        raise CardError(f"lane card {path} is not valid JSON: {error}") from None
    return check(data)
