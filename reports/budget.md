# Capture budget

Counts come from the runner's summary line at the end of `fuage run`. A capture is one simulated
clock or data edge with its measurement.

| run | scenario | cells and corners | captures | ngspice runs | wall time | cores |
|---|---|---|---|---|---|---|
| ci, 2026-12-19, third build (no cache) | ci | DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c | 4,527 | 4,150 | 614 s | 8, shared with other jobs |
| ci, 2026-12-20, fifth build (fresh corner from cache) | ci | DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c and tt_0p70v_125c_1e8s, duty stage | 3,650 fresh (cached), 3,554 aged, 8 duty | 3,234 simulated | 741 s | 8, shared with a CI run |

The architecture planned 1,170 captures for this cell and corner (170 for delay and slew, 1,000 for
constraints). The third build measured edge midpoints (84 a table); from the fourth build on,
refinement measures cell centres (36 a table), which brought the fresh corner to 3,650. The
constraint searches still take about 6 to 7 captures a point against the 4 planned. The overrun stands
in `signoff/pending` as `design:budget:DFFHQNx1`.
