# Test inputs

| file | what it holds | made by |
|---|---|---|
| `lane_card_hand.json` | hand-written lane card with plausible figures, the logic bench's default card | written by hand |
| `lane_card_tt.json` | lane card from the lane bench's own clock measurement at tt (schematic), with `lock_centre_mhz` from the small deck's lock edges | `signoff sim signoff/swaplane.toml lane --corner tt -j 2` (which runs `benches.signoff_bench lane`) at commit 759db3e |
| `lane_card_ss.json` | the same at ss | `signoff sim signoff/swaplane.toml lane --corner ss -j 2` (which runs `benches.signoff_bench lane`) at commit 759db3e |
| `lane_card_ff.json` | the same at ff | `signoff sim signoff/swaplane.toml lane --corner ff -j 2` (which runs `benches.signoff_bench lane`) at commit 759db3e |
| `lane_card_stage0.json` | the tt card with curves and lock range 2.5 times wider about 400 MHz, tap 0 as measured, the three uninjected stages at 0.5 f_inj/f_free UI each and stage 0 taking the rest of the half period | `python3 tests/cases/slow_stage_cards.py` |
| `lane_card_stage0_narrow.json` | the same with tap 0's swing scaled to 0.57 UI over the lock range and a window of 0.7 UI | `python3 tests/cases/slow_stage_cards.py` |
| `fault_logic.patch` | deliberate test bug in the offset calibration, applied and judged by the `[[fault]]` entry of `signoff/swaplane.toml` | written by hand |
| `logic_reset_bug.patch` | deliberate test bug, a register without reset, for the Icarus reset test | written by hand |
| `sampler_offset_printed.txt` | progress and figure lines of one run of `benches/sampler_offset.sp` at tt, seed 1 (schematic), used by `tests/test_sampler_offset.py` | `ngspice -b` on the deck composed by `benches.sampler_offset` at commit 685c440 (the run before its last comment edit) |
| `rx_front_*.spice` | known-answer stand-ins for the cells of `benches/rx_front.sp`, used by `tests/test_rx_front.py` | written by hand |
| `des4to8_start_held.spice`, `des4to8_start_pinned.spice` | stand-ins for des4to8 in `benches/des4to8_start.sp`, whose divider nodes keep their .ic states or are pinned at 0 V, used by `tests/test_des4to8_start.py` | written by hand |
| `din_kickback_drift.spice` | stand-ins for the cells of `benches/din_kickback.sp` whose vref drifts after the clocks start and then holds, used by `tests/test_din_kickback.py` | written by hand |

The three measured cards are kept as they were written and are not edited.
