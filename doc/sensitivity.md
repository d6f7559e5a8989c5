# Sensitivities

The delay and slew tables of a cell that an aged corner names `fit` are not characterised again.
They are the fresh tables of the base corner (the fresh corner at the same model card, supply and
temperature, tt_0p70v_125c in the CI scenario) times a factor fitted per table entry from the
threshold shift of every device:

    y = y0 (1 + sum_i alpha_i dVt_i + sum_i beta_i dVt_i^2)

A new stress scenario at the same base costs no delay runs. Constraints, pulse widths, leakage,
energy and capacitance are still measured on the aged netlist, and the fitted cell's delay grid there
stays on the shipped 7 by 7 index, where it only carries the output energy. The Liberty header says
which tables come from the fit. A cell named `direct` at an aged corner (DHLx1 in CI) is
characterised on its aged netlist like a fresh cell, with every table measured there, and is not
fitted.

## Fit

`fuage fit scenarios/NAME.toml` (also part of `fuage run`) does the following for each cell.

| step | runs | what it gives |
|---|---|---|
| screening | one device at a time, shifted by the largest shift of the scenario's aged corners, at 40 ps and 5.76 fF | the devices that move any of cell_rise, cell_fall, rise_transition or fall_transition by more than 0.1% |
| design | each kept device at half and all of the largest shift, and four vectors with every kept device shifted uniformly from 0 to the largest (seed 1) | the runs to fit |
| fit | the five sub-grid points: the four corners of the shipped index and its middle | alpha and beta per kept device, table and point, by least squares with y0 from the base tables |
| held-out | ten vectors with every device shifted uniformly from 0 to the largest (seed 2) and each aged corner's own vector, at four points off every grid | the error of each table |

A device that makes an edge faster keeps its negative coefficient. The shifts are the flow's own, so
the largest shift and every vector come from `params/bti_assumed.toml`, whose values are assumed,
uncalibrated.

Between the sub-grid points the coefficients are interpolated in log slew and log load: bilinearly
between the four corners, plus the middle point's departure from that plane times a tent that is 1
at the middle and 0 on the index's edges. The coefficients are carried relative to y0, so that a
sensitivity that grows with the load grows with the delay. `python3 -m fuage.fit.study` compares
this with carrying a and b in seconds per volt on the same fit and the same held-out runs. On the run
of 2026-12-20 relative carrying gave worst errors of 2.4, 1.7, 0.4 and 0.7 ps (cell_rise, cell_fall,
rise_transition, fall_transition), and absolute carrying 7.0, 4.7, 8.2 and 5.1 ps.

The fit file `build/SCENARIO/fit/CELL.json` records the hashes of the base characterisation, the
duty file, the scenario and the params file, and the Liberty stage refuses a fit made from others.

## Held-out comparison

For each held-out vector the aged table is built on the base grid as the Liberty holds it and read
bilinearly at the point, then compared with a direct ngspice run of the aged netlist at that point.
The points are off the shipped and refined index and the sub-grid, and 280 ps and 35 fF lie in the
last interval of each axis.

| slew (ps) | load (fF) |
|---|---|
| 13 | 1.3 |
| 55 | 8.0 |
| 280 | 3.1 |
| 27 | 35.0 |

The bound is the specification's: 5% or 2 ps, whichever is larger (`[heldout]` in spec/limits.toml).
A table that misses is left out of the aged Liberty, and its arc must stand in `signoff/pending` by
name with the measured error. The comparison goes to `build/SCENARIO/fit/heldout.csv`, which the
report plots.

`fuage check heldout` is the gate. It draws its own ten vectors (seed 3), uses its own four points
(8 ps and 2.5 fF, 100 ps and 16 fF, 300 ps and 1 fF, 17 ps and 40 fF), and evaluates the fit file with
code of its own. It also compares the most sensitive device's fitted a and b at the middle point with
a finite difference of direct runs at 0, a third and two thirds of the largest shift. Where the term
moves the table by at least 1% (a) or 0.2% (b) of its value, a must agree within 25% and b within a
factor of 1.5, so a factor of 2 or a wrong sign fails.

## Results

On the run of 2026-12-20 (`fuage run scenarios/ci.toml`) screening kept 12 of the 24 devices of
DFFHQNx1 (M23, M11, M19, M0, M7, M18, M13, M6, M10, M20, M22, M3), and the fit with its held-out runs
took 416 captures. `reports/sensitivity_DFFHQNx1.md` lists the screening, the coefficients at the
middle point and the held-out errors. `fuage check heldout` on the same build passed all 176
comparisons in 94 captures, with worst errors of +2.8 ps (2.8%, cell_rise), +2.2 ps (cell_fall),
-0.1 ps (rise_transition) and -0.5 ps (fall_transition), and M23's a and b agreed with the finite
difference on cell_rise and rise_transition (3.40 against 3.39 ps and 0.189 against 0.193 ps for
cell_rise at the largest shift).
