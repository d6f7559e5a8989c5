# Capture budget

Counts come from the runner's lines at the end of each stage and of `fuage run`, and from each
check's own line. A capture is one simulated clock or data edge with its measurement. A clean
`.ci/run` holds at most 5,700 captures all in (`fuage run` and the checks), which is 60 minutes on 2
cores at the slowest rate seen (0.63 s of wall time a capture). State decks count no captures, and
the runner prints their CPU as the stage `states`.

| run | cells and corners | captures | CPU | wall time | cores |
|---|---|---|---|---|---|
| ci, 2026-12-19, third build (no cache) | DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c | 4,527 | not recorded | 614 s | 8, shared with other jobs |
| ci, 2026-12-20, fifth build | DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c and tt_0p70v_125c_1e8s, duty stage | 3,650 fresh (cached), 3,554 aged, 8 duty | not recorded | 741 s | 8, shared with a CI run |
| `make check` on 0c4e232 with the six-cell duty stage, 2026-12-20 (no cache) | two corners, duty stage | 7,276 in `fuage run` | not recorded | 1,296 s for `fuage run` | 8 |
| `make check` on 0416fc6 with the new constraint search, 2026-12-20 (no cache) | two corners, duty stage | 2,790 in `fuage run` | 2,433 s in `fuage run` | 549 s for `fuage run` | 8 |
| `.ci/run` on a clean clone of 01e3a83, HOME empty, under `taskset -c 0,1`, 2026-12-20 (no cache) | DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c, tt_0p70v_125c and tt_0p70v_125c_1e8s, the fit, the duty stage of six cells, every check | 5,002: 4,410 in `fuage run`, 592 in the checks | 4,496 s user for the whole `.ci/run`, 4,106 s of it in `fuage run` | 50 min 6 s for the whole `.ci/run`, 40 min in `fuage run` | 2 |
| `.ci/run` on a clean clone of c6cac4c (ci_final8), HOME empty, under `taskset -c 0,1`, 2026-12-20 (no cache) | DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c, tt_0p70v_125c and tt_0p70v_125c_1e8s, the fit, the duty stage of six cells, every check | 4,797: 4,205 in `fuage run` (1,282, 1,252 and 1,183 at the corners), 592 in the checks | 2,874 s user for the whole `.ci/run`, 2,605 s of it in `fuage run` (fuage and ngspice) | 32 min 58 s for the whole `.ci/run`, 25 min 48 s in `fuage run` | 2 |
| `.ci/run` on a clean clone of 605fd45 (ci_issue15_1), HOME empty, TERM and COLUMNS unset, under `taskset -c 0,1`, 2026-12-20 (no cache), while other ngspice jobs ran on the machine's other six cores | as ci_final8 | 4,797: 4,205 in `fuage run` (1,282, 1,252 and 1,183 at the corners), 592 in the checks | 4,824 s user for the whole `.ci/run` (148% of one core on average), 4,389 s of it in `fuage run` | 55 min 6 s for the whole `.ci/run`, 43 min 39 s in `fuage run` | 2, shared |
| `.ci/run` on a clean clone of 6e1c9c8 (ci_issue16_1), HOME empty, TERM and COLUMNS unset, under `taskset -c 0,1`, 2026-12-20 (no cache), no other job on the machine | as ci_final8, with captures from stored states | 4,803: 4,211 in `fuage run` (1,286, 1,254 and 1,183 at the corners), 592 in the checks | 3,067 s user for the whole `.ci/run` (139% of one core on average), 2,726 s of it in `fuage run` (0.647 s a capture) | 37 min 48 s for the whole `.ci/run` (0.472 s a capture), 28 min 5 s in `fuage run` | 2 |
| `fuage run scenarios/ci.toml` on f3b0dfe (today_before), 2 workers, TERM and COLUMNS unset, under `taskset -c 0,1`, 2026-12-20 right after ci_issue16_1 (no cache), no other job on the machine | as ci_final8 | 4,205 in `fuage run` | 3,582 s in `fuage run` (0.852 s a capture) | 34 min 55 s for `fuage run` | 2 |
| `.ci/run` on a clean clone of eaba55b (ci_issue16_2), HOME empty, TERM and COLUMNS unset, under `taskset -c 0,1`, 2026-12-20 (no cache), no other job on the machine | as ci_issue16_1 | 4,803: 4,211 in `fuage run`, 592 in the checks | 2,760 s user for the whole `.ci/run` (135% of one core on average), 2,399 s of it in `fuage run` (0.570 s a capture) | 34 min 55 s for the whole `.ci/run` (0.436 s a capture), 25 min 4 s in `fuage run` | 2 |
| `.ci/run` on a clean clone of a53890a (ci_issue23), HOME empty, TERM and COLUMNS unset, under `taskset -c 0,1`, 2026-12-21 (no cache), no other job on the machine | as ci_issue16_1, with every capture from a settled stored state and the settle proof | 5,009: 4,417 in `fuage run` (1,371, 1,318 and 1,240 at the corners, 24 of the fit's from its own cache), 592 in the checks | 4,530 s user and 208 s system for the whole `.ci/run` (146% of one core on average), 3,828 s of it in `fuage run` (0.867 s a capture, 698 s of it in state decks) | 54 min 13 s for the whole `.ci/run` (0.650 s a capture), 38 min 36 s in `fuage run`, 3 min 39 s of unit tests | 2 |
| `.ci/run` on a clean clone of c8fe24a (ci_issue24), HOME empty, TERM and COLUMNS unset, under `taskset -c 0,1`, 2026-12-21 (no cache), no other job on the machine | DFFHQNx1_ASAP7_75t_R with constraints searched at tt_0p70v_125c_1e8s only, the fit, the duty stage of six cells, every check | 2,928: 2,544 in `fuage run` (426, 390 and 1,240 at the corners, 24 of the fit's from its own cache, 2,520 planned), 384 in the checks (382 planned) | 3,768 s user and 188 s system for the whole `.ci/run` (132% of one core on average), 3,180 s of it in `fuage run` (1.250 s a capture, 754 s of it in state decks) | 49 min 51 s for the whole `.ci/run` (1.022 s a capture), 35 min 5 s in `fuage run`, 4 min 14 s of unit tests | 2 |
| `.ci/run` on a clean clone of 7a645e1 (ci_issue17), HOME empty, TERM and COLUMNS unset, under `taskset -c 0,1`, 2026-12-21 (no cache), the machine's other cores partly busy with probes | DFFHQNx1_ASAP7_75t_R as in ci_issue24, DHLx1_ASAP7_75t_R directly at tt_0p70v_125c_1e8s with every table kind, the fit, the duty stage of six cells, every check | 4,566: 4,051 in `fuage run` (426, 390 and 1,240 for DFFHQNx1 at the corners, 1,507 for DHLx1, 24 of the fit's from its own cache, 4,089 planned), 515 in the checks (constraint 186, duty 124, heldout 94, device 40, vt 24, kdc 23, zero 12 and aged 12; 487 planned) | 3,943 s user and 206 s system for the whole `.ci/run` (137% of one core on average), 3,327 s of it in `fuage run` (0.821 s a capture, 715 s of it in state decks) | 50 min 26 s for the whole `.ci/run` (0.663 s a capture), 35 min 39 s in `fuage run`, 3 min 43 s of unit tests | 2 |
| `.ci/run` on a clean clone of 1fa63a4 (ci_issue18), HOME empty, TERM and COLUMNS unset, under `taskset -c 0,1`, 2026-12-21 (no cache), while a second clean `.ci/run` of the same commit used the other six cores | DFFHQNx1_ASAP7_75t_R as in ci_issue17 but without pulse widths at tt_0p70v_125c_1e8s, DHLx1_ASAP7_75t_R and ICGx1_ASAP7_75t_R directly at tt_0p70v_125c_1e8s without pulse widths and without ICGx1's SE setup and hold, the fit, the duty stage of six cells, every check | 5,685: 5,285 in `fuage run` (426, 390 and 1,040 for DFFHQNx1 at the corners, 1,422 for DHLx1, 1,519 for ICGx1, 24 of the fit's from its own cache, 5,322 planned), 400 in the checks (duty 124 with 52 from its own cache, heldout 94, constraint 66, device 40, kdc 28 with 5 from its cache, vt 24, zero 12 and aged 12; 361 planned for the simulated ones); 5,604 simulated | 5,005 s user and 241 s system for the whole `.ci/run` (143% of one core on average), 4,462 s of it in `fuage run` (0.844 s a capture) | 61 min 6 s for the whole `.ci/run` (0.645 s a capture all in), 46 min 9 s in `fuage run`, 5 min 59 s of unit tests | 2 |

Captures by stage, from `fuage run scenarios/ci.toml` on d2c2d2c (before) and on 0b4154d (after), both
on 2026-12-20. The counts do not depend on the number of workers or on the cache, because every wave
of a table is fixed before its searches run.

| stage | tt_0p70v_25c before | after | tt_0p70v_125c before | after | tt_0p70v_125c_1e8s before | after |
|---|---|---|---|---|---|---|
| delay and slew | 226 | 226 | 200 | 200 | 98 | 98 |
| setup_rising | 357 | 344 | 369 | 359 | 390 | 366 |
| hold_rising | 402 | 355 | 386 | 337 | 392 | 359 |
| min_pulse_width | 187 | 183 | 197 | 182 | 196 | 186 |
| references | 54 | 54 | 54 | 54 | 54 | 54 |
| pins | 112 | 112 | 112 | 112 | 112 | 112 |
| leakage | 8 | 8 | 8 | 8 | 8 | 8 |
| corner | 1,346 | 1,282 | 1,326 | 1,252 | 1,250 | 1,183 |

At the aged corner the delay stage carries energy only, because its delay and slew come from the fit.
Beside the corners, `fuage run` took 72 captures for the duty stage of six cells and 416 for the fit
with its held-out runs, 4,205 in all after (4,410 before). In ci_final8 the checks simulated 315
(constraint), 94 (heldout), 72 (duty, whose 14 cases share six decks), 40 (device), 24 (vt), 23
(kdc, with 5 more from its cache), 12 (zero) and 12 (aged), as on 01e3a83.

The architecture and the budget issue set 1,300 captures for a corner of DFFHQNx1, and every corner
is now within it. Three changes brought the searches down (doc/characterisation.md): a point is
predicted from its neighbours' crossings rather than their passing ends, the slew lines of the pulse
tables are extrapolated as a parabola in log slew, and from half the push-out limit up the search
steers by an exponential through two captures. A setup or hold table takes 2.8 to 3.2 captures a
point and a pulse table 6.2 to 6.9 (read from a probe that logged every search, not committed). Every
setup, hold and pulse value of the 0b4154d tables lies within 0.1 ps of the d2c2d2c tables at the
same grid point (largest 0.089 ps), and within 0.1 ps of the tables of 5757287 at tt_0p70v_25c and
tt_0p70v_125c_1e8s (largest 0.093 ps), compared by a probe that is not committed.

## CPU by stage before and after the shorter captures

`fuage run scenarios/ci.toml` on e835b00 (before: every capture writes its own state, 1 pA current
tolerance) and on 07a2bcc (after: setup, hold, pulse and pin captures start from stored states, 10 pA
on every bench transient but the leakage states), run side by side on 2026-12-20 with no cache, each
with 2 workers on 2 cores of its own (`taskset -c 2,3` and `taskset -c 4,5`). The CPU is the ngspice
CPU of each stage's decks, read from /proc by the runner. Both runs shared the machine with each
other, so their seconds a capture are higher than in a CI run alone; the ratio is the figure.

| stage | captures before | after | s a capture before | after |
|---|---|---|---|---|
| setup_rising | 1,069 | 1,069 | 0.952 | 0.495 |
| hold_rising | 1,051 | 1,052 | 1.045 | 0.605 |
| min_pulse_width | 551 | 556 | 0.992 | 0.602 |
| references | 162 | 162 | 4.232 | 1.561 |
| pins | 336 | 336 | 0.650 | 0.352 |
| delay | 524 | 524 | 1.061 | 0.955 |
| fit | 328 | 328 | 1.306 | 1.186 |
| heldout | 88 | 88 | 1.554 | 0.985 |
| leakage | 24 | 24 | 8.517 | 8.777 |
| duty | 72 | 72 | 0.528 | 0.597 |
| states | none | 0 (30 s in all) | | |
| `fuage run` | 4,205 | 4,211 | 1.186 (4,987 s, fuage and ngspice) | 0.770 (3,243 s) |

Delay, fit and held-out decks changed only by the current tolerance, leakage and duty not at all, so
their differences show how much the two runs' conditions differed. The whole run took 35% less CPU
a capture. The capture counts grew by six (`design:budget:capture_counts`, a row since retired,
because a search's count moves with values at the hundredth of a ps).

Run alone on the same two cores, the difference is smaller. `fuage run` of f3b0dfe (today_before)
took 0.852 s of CPU a capture and 34 min 55 s, and the same stage of ci_issue16_1 on 6e1c9c8 took
0.647 s and 28 min 5 s, 24% less CPU a capture. The old method lost more to the other run in the
side-by-side pair (1.186 against 0.852 s) than the new one (0.770 against 0.647 s). Note also that
f3b0dfe alone took 0.852 s a capture here on this day, where ci_final8 took 0.62 s for the same
method, so the machine ran about 37% slower than on ci_final8's run. Against ci_final8's 0.62 s the
bar of the shorter-captures issue is 0.413 s, which ci_issue16_1 did not meet
(`design:budget:capture_time`). ci_issue16_2, the same code an hour later, took 0.570 s, so runs of
one commit on this machine differed by 12% within the hour.

## CPU by stage before and after the settled start

`fuage run scenarios/ci.toml` on 2e08837 (before_issue23: clock-to-output points write their own
state and settle 60 ps plus 12 ps a fF) and on 6552eb7 (after_issue23: every capture from a settled
stored state, the settle proof, 200 ps plus 24 ps a fF energy windows), each with no cache and 2
workers under `taskset -c 6,7` on 2026-12-21. Other ngspice jobs of the same session ran on the
machine's other cores during both runs, more of them during the second, so the figures of stages
whose decks did not change (leakage 7.57 and 8.81 s a capture, duty 0.68 and 1.05 s) show how far
the two runs' conditions differed.

| stage | captures before | after | s a capture before | after |
|---|---|---|---|---|
| delay | 524 | 522 | 0.805 | 0.921 |
| settle | none | 208 | | 1.203 |
| setup_rising | 1,069 | 1,072 | 0.425 | 0.446 |
| hold_rising | 1,052 | 1,053 | 0.516 | 0.556 |
| min_pulse_width | 556 | 552 | 0.506 | 0.555 |
| references | 162 | 162 | 1.301 | 1.539 |
| pins | 336 | 336 | 0.287 | 0.492 |
| fit | 328 | 328 | 0.953 | 1.079 |
| heldout | 88 | 88 | 0.730 | 0.876 |
| leakage | 24 | 24 | 7.566 | 8.805 |
| duty | 72 | 72 | 0.682 | 1.053 |
| states | none | none | 22.0 s in all | 702.9 s in all |
| `fuage run` | 4,211 | 4,417 (24 from cache) | 2,697 s in 1,668 s wall | 4,065 s in 2,445 s wall |

A delay capture now times one output edge from a state and runs its window of 200 ps plus 24 ps a fF
(1.31 ns at 46.08 fF), where a point used to write, settle for 60 ps plus 12 ps a fF and time two
edges with windows of that length. It took 14% more CPU. The pin toggles take 217 ps windows instead
of 69 ps. The state decks cost most of the change: the write and its settle of 150 ps plus 40 ps a
fF are paid once per netlist, written level and load, which in the fit and the held-out runs is
nearly once per capture (192 and 88 state decks for 328 and 88 captures in the build of 6552eb7 with
4 workers, review finding 25). Each state is then held for a further settle in a deck of its own with
steps of up to 10 ps. The fit reuses 24 captures of its screening, which is why the run took 24 from
its own cache.

The settle proof takes 8 captures a load: 80 at tt_0p70v_25c (10 loads), 72 at tt_0p70v_125c (9)
and 56 at tt_0p70v_125c_1e8s (7), 208 in all. By corner `fuage run` took 1,371, 1,318 and 1,240
captures against 1,286, 1,254 and 1,183 before.

In ci_issue23 the delay stage took 0.845 s of CPU a capture and the settle proof 1.175 s, and the
state decks 698 s in all. The whole `.ci/run` took 0.650 s of wall time a capture, above the 0.63 s
at which the 5,700-capture cap is set, so a sample at the cap would not end within 60 minutes at
this rate (`design:budget:capture_time`).

## The CI sample within the cap

From 7e80405 on, the CI sample searches setup, hold and pulse-width tables at tt_0p70v_125c_1e8s
only, and writes delay, slew, pin capacitance, leakage and energy at the two fresh corners. `fuage
run` plans every stage before it starts (`fuage/plan.py`) and prints the plan and, at its end, its
count against the cap. The planned count of the sample, by cell:

| part | stages | planned captures |
|---|---|---|
| DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c and tt_0p70v_125c | delay 211 and settle 76 each, pins 112 and leakage 8 each | 814 |
| DFFHQNx1_ASAP7_75t_R at tt_0p70v_125c_1e8s | delay 98, settle 56, pins 112, leakage 8, setup_rising 353, hold_rising 353, min_pulse_width 184, references 54 | 1,218 |
| DFFHQNx1_ASAP7_75t_R fit on tt_0p70v_125c | fit 328, heldout 88 | 416 |
| duty stage of the six cells | duty 72 | 72 |
| `fuage run` | | 2,520 |
| the checks | constraint 105, heldout 94, duty 72, device 40, vt 24, kdc 23, zero 12, aged 12 | 382 |
| all in | | 2,902 of 5,700 |

Each stage's first estimate, which the progress line prints from the first line on, against its
count in the build of 7e80405 (`fuage run scenarios/ci.toml` with 6 workers, 2026-12-21): delay 520
and 522, settle 208 and 208, pins 336 and 336, leakage 24 and 24, duty 72 and 72, setup_rising 353
and 366 (3.6% short), hold_rising 353 and 360, min_pulse_width 184 and 186, references 54 and 54, fit
328 and 328, heldout 88 and 88; `fuage run` 2,520 and 2,544. By corner it took 426, 390 and 1,240
captures, against 1,371, 1,318 and 1,240 in ci_issue23. Before, the first estimates of ci_issue23
were those of the stage's first table only (delay 98 against 522, min_pulse_width 112 against 552,
setup_rising 294 against 1,072).

With DHLx1 and ICGx1 the sample is planned at about 6,800 captures (`design:budget:capture_time`).

ci_issue24 counted each stage of `fuage run` as the build of 7e80405 did, and every first estimate
was the same plan (2,520 against 2,544). The checks simulated 384 captures: constraint 107 at
tt_0p70v_125c_1e8s only, heldout 94, duty 72 (as the duty stage), device 40, vt 24, kdc 23 (5 more
from its cache), zero 12 and aged 12, against 382 planned. Its ngspice CPU a capture ran 8 to 20%
above ci_issue23's in every stage, also in the leakage (9.03 against 8.39 s) and duty (1.05 against
0.92 s) stages, whose decks did not change, so the machine ran slower than an hour before. All in, the run took 1.022 s of wall time a
capture: the state decks (754 s of CPU), the unit tests, signoff and the checks' references do not
shrink with the sample, so the 0.63 s a capture at which the cap is set does not hold for a sample
this small (`design:budget:capture_time`).


## DHLx1 in the CI sample

From 7a645e1 on, the CI sample builds DHLx1_ASAP7_75t_R at tt_0p70v_125c_1e8s, directly on its aged
netlist with every table kind. Its plan and its counts:

| stage | planned | ci17_probe | ci_issue17 |
|---|---|---|---|
| delay (CLK to Q and D to Q, each refined) | 422 | 394 | 394 |
| settle | 114 | 112 | 112 |
| setup_falling | 500 | 472 | 472 |
| hold_falling | 363 | 362 | 362 |
| min_pulse_width | 74 | 71 | 71 |
| references | 32 | 32 | 32 |
| pins | 58 | 58 | 58 |
| leakage | 6 | 6 | 6 |
| DHLx1 at tt_0p70v_125c_1e8s | 1,569 | 1,507 | 1,507 |

ci17_probe is `fuage run scenarios/ci.toml` of 0a2f9af with 5 workers and the cache of fa92d19,
whose counts were the same but for the two pin captures of the open latch. ci_issue17 counted every
stage as ci17_probe did. The whole sample is
planned at 4,089 captures in `fuage run` and about 487 in the checks, 4,576 of the 5,700 cap, and
DHLx1 costs 207 captures more than the 1,300 estimated for it (`design:budget:dhlx1_captures`). Its
setup_falling table takes 4.8 captures a point against 3.6 for the flip-flop's setup_rising, because
the falling table's searches end on lost data, where only bisection narrows the bracket.

ci_issue17 held 4,566 captures all in, against 4,576 planned and the cap of 5,700, in 50 min 26 s
on 2 cores. That is 0.663 s of wall time a capture, near the 0.63 s at which the cap is set, and
below the 1.022 s of ci_issue24, whose smaller sample carried the same fixed costs: the state decks
took 715 s of CPU, the unit tests 3 min 43 s and the two signoff runs about 4 minutes. The duty
check simulated 124 captures in this run.

## ICGx1 in the CI sample

From 1fa63a4 on, the CI sample builds ICGx1_ASAP7_75t_R at tt_0p70v_125c_1e8s, directly on its aged
netlist. To hold the cap, the two cuts of the architecture are taken: the pulse-width tables of all
three path cells, and ICGx1's setup and hold groups on SE, move to the main job
(`design:ci:main_job_tables`). The constraint check now starts each search at the Liberty value,
which took it from 200 captures for the same 32 points (ci18_probe, cold) to 66 (ci_issue18). ICGx1's
plan and counts:

| stage | planned | ci18_probe2 | ci_issue18 | icg_aged (every table) |
|---|---|---|---|---|
| ENA setup_rising, rise and fall | 451 | 450 | 450 | 450 |
| ENA hold_rising, rise and fall | 402 | 402 | 402 | 402 |
| SE setup_rising and hold_rising | left to the main job | | | 456 and 409 |
| delay (open gate refined, closed fall on its grid) | 316 | 321 | 321 | 321 |
| pins | 224 | 224 | 224 | 224 |
| settle | 76 | 72 | 72 | 72 |
| sides | 20 | 20 | 20 | 20 |
| references | 18 | 18 | 18 | 43 |
| leakage | 12 | 12 | 12 | 12 |
| min_pulse_width | left to the main job | | | 152 |
| ICGx1 at tt_0p70v_125c_1e8s | 1,519 | 1,519 | 1,519 | 2,561 |

ci18_probe2 is `fuage run scenarios/ci.toml` of 4ad111d with every core, and icg_aged is `fuage run
scenarios/icg_aged.toml` on the same code, outside CI, part of it from the cache of an earlier start.
The whole cell costs 2,561 captures against the architecture's 2,200 (`design:budget:icgx1_captures`).

ci_issue18 held 5,685 captures all in, 5,604 of them simulated and 81 taken from the runs' own
caches, against the cap of 5,700. Earlier rows counted the duty check as 124 as well, 52 of which its
runner takes from its own cache. The run took 61 min 6 s on 2 cores, 0.645 s of wall time a capture,
above the 0.63 s at which the cap is set, while a second clean `.ci/run` of the same commit used the
machine's other six cores (46 min 20 s, exit 0, both signoff runs SIGNOFF PASS). The planned 5,683
leaves room for no further cell or table in CI (`design:budget:capture_time`).

