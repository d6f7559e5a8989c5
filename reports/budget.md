# Capture budget

Counts come from the runner's lines at the end of each stage and of `fuage run`, and from each
check's own line. A capture is one simulated clock or data edge with its measurement. The CI sample
is held to 6,000 captures so that `.ci/run` ends within 60 minutes on a 2-core machine.

| run | cells and corners | captures | CPU | wall time | cores |
|---|---|---|---|---|---|
| ci, 2026-12-19, third build (no cache) | DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c | 4,527 | not recorded | 614 s | 8, shared with other jobs |
| ci, 2026-12-20, fifth build | DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c and tt_0p70v_125c_1e8s, duty stage | 3,650 fresh (cached), 3,554 aged, 8 duty | not recorded | 741 s | 8, shared with a CI run |
| `make check` on 0c4e232 with the six-cell duty stage, 2026-12-20 (no cache) | two corners, duty stage | 7,276 in `fuage run` | not recorded | 1,296 s for `fuage run` | 8 |
| `make check` on 0416fc6 with the new constraint search, 2026-12-20 (no cache) | two corners, duty stage | 2,790 in `fuage run` | 2,433 s in `fuage run` | 549 s for `fuage run` | 8 |
| `.ci/run` on a clean clone of 01e3a83, HOME empty, under `taskset -c 0,1`, 2026-12-20 (no cache) | DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c, tt_0p70v_125c and tt_0p70v_125c_1e8s, the fit, the duty stage of six cells, every check | 5,002: 4,410 in `fuage run`, 592 in the checks | 4,496 s user for the whole `.ci/run`, 4,106 s of it in `fuage run` | 50 min 6 s for the whole `.ci/run`, 40 min in `fuage run` | 2 |

Captures of the last run by stage:

| stage | tt_0p70v_25c | tt_0p70v_125c | tt_0p70v_125c_1e8s |
|---|---|---|---|
| delay and slew | 226 | 200 | 98 (energy only; delay and slew come from the fit) |
| setup_rising | 357 | 369 | 390 |
| hold_rising | 402 | 386 | 392 |
| min_pulse_width | 187 | 197 | 196 |
| references | 54 | 54 | 54 |
| pins | 112 | 112 | 112 |
| leakage | 8 | 8 | 8 |
| corner | 1,346 | 1,326 | 1,250 |

Beside the corners, `fuage run` took 72 captures for the duty stage of six cells and 416 for the fit
with its held-out runs. The checks simulated 315 (constraint), 94 (heldout), 72 (duty, whose 14
cases share six decks), 40 (device), 24 (vt), 23 (kdc, with 5 more from its cache), 12 (zero) and
12 (aged).

The architecture and the budget issue set 1,300 captures for a corner of DFFHQNx1. Two corners are
above it, and the row `design:budget:DFFHQNx1` stays in `signoff/pending`. Setup and hold now take
about 3 captures a point (8 before) and pulse widths about 7 (13 before); the constraint searches took
2,893 captures of the 3,650 of a corner before.
