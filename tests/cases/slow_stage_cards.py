#!/usr/bin/env python3
# Lane cards with stage 0 injected alone
import copy
import json
import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SOURCE = HERE / "lane_card_tt.json"
STEEPER = 2.5
NARROW_RANGE_UI = 0.57
NARROW_WINDOW_UI = 0.7


def tap_rows(card, tap0_ps):
    """Every tap from tap 0 when the three uninjected stages keep T_free/8 and stage 0 takes the rest."""
    ring = card["ring"]
    band = str(ring["curve_band"])
    curve = ring["free_running"][band]
    ui = card["ui_ps"]
    rows = []
    for code, first in zip(ring["curve_codes"], tap0_ps):
        free = float(np.interp(code, curve["codes"], curve["f_mhz"]))
        stage = 0.5 * ui * card["f_inj_mhz"] / free
        half = [first + step * stage for step in range(4)]
        rows.append([round(value, 3) for value in half + [value + 2 * ui for value in half]])
    return rows


def steepen(card):
    """Every band's curve and the lock range made STEEPER times wider about 400 MHz, so x stays per code."""
    ring = card["ring"]
    for entry in ring["free_running"].values():
        entry["f_mhz"] = [round(400.0 + STEEPER * (value - 400.0), 4) for value in entry["f_mhz"]]
    ring["lock_mhz"] = {band: round(STEEPER * value, 4) for band, value in ring["lock_mhz"].items()}
    ring["lock_centre_mhz"] = round(400.0 + STEEPER * (ring["lock_centre_mhz"] - 400.0), 4)


def asin_fit(card, tap0_ps):
    ring = card["ring"]
    band = str(ring["curve_band"])
    curve = ring["free_running"][band]
    lock = ring["lock_mhz"][band]
    x = [(ring["lock_centre_mhz"] - float(np.interp(code, curve["codes"], curve["f_mhz"]))) / lock
         for code in ring["curve_codes"]]
    design = np.column_stack([np.ones(len(x)), [math.asin(max(-1.0, min(1.0, value))) for value in x]])
    return np.linalg.lstsq(design, np.array(tap0_ps), rcond=None)[0]


def main():
    source = json.loads(SOURCE.read_text())
    tap0 = [row[0] for row in source["ring"]["d_ck_ps"]]

    # stage 0 alone injected, on the tt tap 0
    single = copy.deepcopy(source)
    steepen(single)
    single["ring"]["d_ck_ps"] = tap_rows(single, tap0)
    single["note"] = (f"written by tests/cases/slow_stage_cards.py from lane_card_tt.json: curves and lock range "
                      f"{STEEPER} times wider about 400 MHz, tap 0 as measured, the three uninjected stages at "
                      f"0.5 f_inj/f_free UI each and stage 0 taking the rest of the half period")

    # the same with the ff deskew range and a wide window
    narrow = copy.deepcopy(single)
    offset, gain = asin_fit(single, tap0)
    scale = NARROW_RANGE_UI * single["ui_ps"] / math.pi / gain
    narrow_tap0 = [offset + scale * (value - offset) for value in tap0]
    narrow["ring"]["d_ck_ps"] = tap_rows(narrow, narrow_tap0)
    narrow["data"]["window_ui"] = NARROW_WINDOW_UI
    narrow["note"] = (single["note"] + f", tap 0's swing scaled to a deskew range of {NARROW_RANGE_UI} UI over "
                      f"the whole lock range and a window of {NARROW_WINDOW_UI} UI")

    for name, card in (("lane_card_stage0.json", single), ("lane_card_stage0_narrow.json", narrow)):
        ordered = {"note": card.pop("note"), **card}
        (HERE / name).write_text(json.dumps(ordered, indent=2) + "\n")
        print(f"wrote {HERE / name}")


if __name__ == "__main__":
    main()
