# Ring time step

Every ring run, on the ring bench and in the lane card's ring sweeps, caps its time step at the value
that benches/ring.py's TSTEPS gives for the corner. A step is kept when it and half of it agree on
the free-running frequency at the 400 MHz code within 0.1% and on every tap's locked phase at two anchor codes (x near -0.4 and +0.4) within 0.01 UI. The figures come from the schematic.

| corner | temperature | step | clock while free-running | band | code | f_free at step | f_free at half | difference | anchors | phase difference | agree | CPU | command | commit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff | -40 C | 15p | running | 1 | 34 | 399.897 MHz | 399.997 MHz | -0.025% | 26 (x +0.41), 40 (x -0.40) | 0.0011 UI, 0.0009 UI | yes | 988 s | `make ring-step STEP_CORNERS=ff STEP=15p` | 6323835 |
| ss | 125 C | 15p | running | 7 | 26 | 400.064 MHz | 400.337 MHz | -0.068% | 14 (x +0.43), 38 (x -0.41) | 0.0051 UI, 0.0072 UI | yes | 989 s | `make ring-step STEP_CORNERS=ss STEP=15p` | 6323835 |
| tt | 27 C | 15p | held | 3 | 22 | 400.502 MHz | 400.696 MHz | -0.049% | 12, 26 | 0.0026 UI, 0.0033 UI | yes | 438 s | `make ring-step CORNER=tt STEP=15p FREE_CLOCK=held STEP_AT=3,22,12,26` | 04a1775 |
| tt | 27 C | 15p | running | 3 | 28 | 399.710 MHz | 399.896 MHz | -0.047% | 18 (x +0.38), 34 (x -0.42) | 0.0020 UI, 0.0025 UI | yes | 1084 s | `make ring-step STEP_CORNERS=tt STEP=15p` | 6323835 |
| tt | 27 C | 25p | held | 3 | 22 | 400.030 MHz | 400.585 MHz | -0.138% | 12, 26 | 0.0104 UI, 0.0071 UI | no | 287 s | `make ring-step CORNER=tt STEP=25p FREE_CLOCK=held STEP_AT=3,22,12,26` | 44d3bac |
