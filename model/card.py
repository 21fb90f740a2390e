# Lane card
import json
import math
from pathlib import Path

LANES = 16
TAPS = 8
BANDS = 8
SKEW_LIMIT_UI = 0.2
SAMPLERS = 4


class CardError(ValueError):
    pass


def number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CardError(f"{where} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise CardError(f"{where} must be positive, not {value!r}")
    return float(value)


def numbers(values, where, count=None):
    if not isinstance(values, list) or not values:
        raise CardError(f"{where} must be a non-empty list of numbers")
    if count is not None and len(values) != count:
        raise CardError(f"{where} must hold {count} numbers, not {len(values)}")
    return [number(value, f"{where}[{index}]") for index, value in enumerate(values)]


def table(card, key, where=""):
    if not isinstance(card, dict) or key not in card:
        raise CardError(f"the card has no {where}{key}")
    return card[key]


def check(card):
    """The card itself, once every key of the contract is present and well formed."""
    if not isinstance(card, dict):
        raise CardError("the card must be a JSON object")
    corner = table(card, "corner")
    if not isinstance(corner, str) or not corner:
        raise CardError("corner must be a corner name")
    number(table(card, "ui_ps"), "ui_ps", positive=True)
    number(table(card, "f_inj_mhz"), "f_inj_mhz", positive=True)
    seed = table(card, "seed")
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise CardError(f"seed must be an integer, not {seed!r}")
    if table(card, "lanes") != LANES:
        raise CardError(f"lanes must be {LANES}")
    number(table(card, "skew_limit_ui"), "skew_limit_ui", positive=True)

    # ring
    ring = table(card, "ring")
    free = table(ring, "free_running", "ring.")
    if not isinstance(free, dict) or sorted(free) != [str(band) for band in range(BANDS)]:
        raise CardError(f"ring.free_running must hold bands \"0\" to \"{BANDS - 1}\"")
    for band, entry in free.items():
        codes = table(entry, "codes", f"ring.free_running.{band}.")
        f_mhz = table(entry, "f_mhz", f"ring.free_running.{band}.")
        codes = numbers(codes, f"ring.free_running.{band}.codes")
        f_mhz = numbers(f_mhz, f"ring.free_running.{band}.f_mhz", len(codes))
        if any(b <= a for a, b in zip(codes, codes[1:])):
            raise CardError(f"ring.free_running.{band}.codes must rise")
    lock = table(ring, "lock_mhz", "ring.")
    if not isinstance(lock, dict) or not lock:
        raise CardError("ring.lock_mhz must name at least one band")
    for band, value in lock.items():
        if band not in free:
            raise CardError(f"ring.lock_mhz names band {band!r}, which has no free-running curve")
        number(value, f"ring.lock_mhz.{band}", positive=True)
    band = table(ring, "curve_band", "ring.")
    if str(band) not in lock:
        raise CardError(f"ring.curve_band {band!r} has no lock range")
    codes = numbers(table(ring, "curve_codes", "ring."), "ring.curve_codes")
    delays = table(ring, "d_ck_ps", "ring.")
    if not isinstance(delays, list) or len(delays) != len(codes):
        raise CardError("ring.d_ck_ps must hold one row for each curve code")
    for index, row in enumerate(delays):
        numbers(row, f"ring.d_ck_ps[{index}]", TAPS)

    # data and sampler
    data = table(card, "data")
    for key in ("centre_ps", "window_ui", "height_mv", "noise_mv", "jitter_ps"):
        number(table(data, key, "data."), f"data.{key}")
    sampler = table(card, "sampler")
    for key in ("offset_sigma_mv", "trim_lsb_mv", "trim_up_mv", "trim_down_mv"):
        number(table(sampler, key, "sampler."), f"sampler.{key}", positive=True)
    numbers(table(sampler, "lane0_offsets_mv", "sampler."), "sampler.lane0_offsets_mv", SAMPLERS)
    return card


def write(card, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(check(card), indent=2) + "\n")
    return path


def read(path):
    path = Path(path)
    if not path.exists():
        raise CardError(f"no lane card at {path}")
    try:
        card = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CardError(f"the lane card {path} is not JSON: {error}") from None
    return check(card)
