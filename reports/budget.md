# Capture budget

Counts come from the runner's summary line at the end of `fuage run`. A capture is one simulated
clock or data edge with its measurement.

| run | scenario | cells and corners | captures | ngspice runs | wall time | cores |
|---|---|---|---|---|---|---|
| ci, 2026-12-19, third build (no cache) | ci | DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c | 4,527 | 4,150 | 614 s | 8, shared with other jobs |

The architecture planned 1,170 captures for this cell and corner (170 for delay and slew, 1,000 for
constraints). The constraint searches took about 6.8 captures a point against the 4 planned, and the
midpoints that refinement measures add 84 searches a table to the 49 of the grid. The overrun stands
in `signoff/pending` as `design:budget:DFFHQNx1`.
