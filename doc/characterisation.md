# Characterisation

This note describes how Fuage measures a cell, as built for DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c,
and where the method departs from the architecture. Figures name the run that made them.

## Testbench

Every deck loads the model card and the cell netlist once, then runs one transient per grid point
from a `.control` block. Each point sets the PWL sources with `alter` and prints its measurements as
`name = value`. The cell sees straight ramps whose 10 to 90% time is the index slew, so a ramp runs
from 0 to VDD in 1.25 times the slew. Delays are taken at 50% of VDD and slews from 10 to 90%.

The supply ramps from 0 V to VDD in the first 10 ps of every transient. We do this because the DC
operating point of the flip-flop does not converge at 25 C in this kit: ngspice gives up after gmin
and source stepping with D and CLK low, while the same deck converges at 26 C and 27 C. Starting
from 0 V on every node needs no operating point, and the first clock pulse then writes a known state.

Each capture starts by writing the stored state with a fast clock pulse (10 ps edges), lets the
cell settle with the output in its load, and only then applies the timed edges. Most captures take
that settled cell from a stored state (below), so a write is simulated once for many captures.

## Captures from a stored state

At a 1 ps largest step the write costs about as many Newton iterations as the timed part of a
constraint capture, and every capture of a table writes the same state. Setup, hold, pulse-width,
pin and clock-to-output captures therefore start from a stored state, and so do the fit's and the
held-out runs. A point records its `origin`, 3.75 ps after its write has settled (GAP less half a
fast ramp less LEAD), so that every capture of one write shares it and the earliest timed edge, a
fast ramp centred GAP after the write, comes 10 ps (LEAD) after it. The state deck is the capture's
own transient up to the origin, with the same options, followed by a print of every node of the
cell instance (its nets and the inner nets of its PM_ parasitic subcircuits) and of the output at
15 digits. The capture deck holds the supply at its level, a `.ic` line for each of those nodes, and
the waves and measurement times shifted by the origin. ngspice solves the operating point with the
nodes held at their `.ic` values and releases them at time zero. A hold deck starts the same way,
keeps every input at its level for a further settle, and prints the output at its start and end.
Nothing switches in it, so it takes steps of up to 10 ps and costs a small share of the state.

The held operating point converged in four iterations on every capture we tried, 25 C included,
where the operating point from an empty start does not converge. It follows the written trajectory:
on 18 hold, setup, pulse and reference captures at 25 C and at the aged corner every delay agreed
with the capture that writes its own state within 0.0002 ps (probes of an earlier review, not
committed), and `tests/test_stored_state.py` runs five captures both ways. Two shortcuts did not
hold. With `uic` instead of the held operating point, setup delays near the
threshold moved by up to 1.1 ps, and with the origin inside a fast ramp, hold delays moved by up to
0.06 ps. `Point.prefix` refuses an edge closer than LEAD to the origin, and `Wave.pwl` refuses to cut
inside a ramp.

Every point of a deck must share one state, because the `.ic` lines belong to the circuit. A state
is kept per netlist, written value, load and origin. The `States` store simulates each once, checks
it (see Settling), and hands the voltages to every capture that asks. A session reloads its circuit
when the state changes (about 0.02 s of CPU). State decks count no captures, and the runner prints
their CPU under the stage `states`. The state deck sets `numdgt`, and a `set` outlives a reload of
the circuit, so the runner restarts a session after any deck that holds `set`, `unset`, `option` or
the like.

A clock-to-output capture times one output edge. Its state holds the level from which the output
will switch (QN high for cell_fall), the capture moves D to the new value 10 ps after the origin,
waits the quiet time, and ramps CLK with the index slew. One state per netlist, written level and
load serves every slew, so the long settle of a heavy load is paid once. Its energy window runs from
the start of the clock ramp to the window time after its end.

References keep their own write. At 25 C a reference spends most of its time in the long quiet wait
before its clock edge, and there the stored state doubled its Newton iterations. A reference is
still held to the level of the state that its write reaches (`Point.stored` is false, the origin is
kept).

Every bench transient but the leakage states also runs with a 10 pA current tolerance
(`abstol=1e-11`), as the duty stage does (doc/ageing.md). At the default 1 pA the nodes inside stacks
of off devices, which move on leakage currents alone, took about 12 Newton iterations a time point
through the quiet wait of a 25 C reference (19,338 iterations in all), and 10 pA took 2,544 with the
same delay to the printed digit. The leakage states keep 1 pA, because their node voltages start the
operating points of the leakage stage.

## Settling

A capture's timed edges must start from a settled cell. Three times set this, and every build
proves them.

| time | after | rule | at 0.72 fF | at 46.08 fF |
|---|---|---|---|---|
| settle | the end of a write, up to a state's origin | 150 ps + 40 ps a fF | 179 ps | 1.99 ns |
| window | the end of a timed edge, over which energy is taken and a capture ends | 200 ps + 24 ps a fF | 217 ps | 1.31 ns |
| quiet | a settled data edge, up to the GAP before the timed clock ramp | 60 ps | 60 ps | 60 ps |
| tail | the last edge of a setup, hold or pulse capture, up to where QN is read | 60 ps + 12 ps a fF | 69 ps | 613 ps |

The output settles into 46.08 fF with a time constant of about 150 ps. The first rule, 60 ps plus
12 ps a fF for both settle and window, left QN 12 mV short of VDD there, and CLK to QN fall came out
4.5 ps (2%) fast at tt_0p70v_125c. At small loads it is the cell's inner nodes that take the time:
with QN written low into 0.72 fF, QN still moved 320 uV in a further settle after 86 ps. The window
is longer than the output's 90% point because the cell's own capacitance on QN keeps charging after
it, and at 46.08 fF a 753 ps window left the rise energy 0.5% short. The tail of a setup, hold or
pulse capture stays as it was, because those captures only read where QN ends and its delay.

Three checks hold a build to these times.

- The state check. A state's output must lie within 0.1 mV (`START_BOUND`) of the level that it
  settles to a further settle later, in its hold deck. The bound is against that level, not the rail, because some
  outputs never reach the rail: DLLx1_ASAP7_75t_SL's Q on 46.08 fF at 125 C settles 176.9 uV below
  VDD and 275.6 uV above ground (`tests/test_stored_state.py`). The store also checks that the
  settled level is within 10% of VDD of the rail that the write should leave, so a wrong write is
  caught.
- The start guard. Every capture measures its output where its first timed edge begins and fails,
  with the deck's path and both levels, when that is more than 0.1 mV from the level its state
  settles to. The first timed edge is the clock ramp of a clock-to-output capture or a high pulse,
  the earlier of the data and clock ramps of a setup or hold capture, the falling edge of a low
  pulse, and the first input edge of a pin toggle. A data edge close to the clock moves QN by up to
  1 mV before the clock ramp, and the falling edge of a low pulse by up to 3.6 mV, so a guard at the
  timed clock edge itself would fail correct setup, hold and pulse captures.
- The settle proof (`fuage/char/settle.py`). For every cell, corner and load of the written delay
  grid, at the grid's smallest and largest slew, both output edges are captured again with the
  settle (and with it the window) doubled, and again with the quiet doubled. No delay or slew may
  move by more than 0.05 ps and no internal energy by more than 0.5%, with the leakage of the longer
  window taken out. A load that fails stops the stage with every figure. The proof costs 8 captures a
  load (stage `settle`), and its worst figures per load go into the characterisation file and the
  run's output.

In ci_issue23 the proof passed at every load of DFFHQNx1. Each load's largest move, as a size, ranged over
the loads as follows:

| corner | loads | settle doubled: delay or slew, energy | quiet doubled: delay or slew, energy |
|---|---|---|---|
| tt_0p70v_25c | 10, 0.72 to 46.08 fF | 0.0024 to 0.0035 ps, 0.12 to 0.13% | 0.0096 to 0.0117 ps, 0.13 to 0.14% |
| tt_0p70v_125c | 9 | 0.0025 to 0.0044 ps, 0.10 to 0.17% | 0.031 to 0.036 ps, 0.16 to 0.17% |
| tt_0p70v_125c_1e8s | 7 | 0.0031 to 0.0050 ps, 0.13 to 0.19% | 0.034 to 0.038 ps, 0.18 to 0.19% |

Doubling proves the quiet by that rule, but the delay has not stopped moving. cell_fall at 5 ps and
0.72 fF at tt_0p70v_125c moves by 0.027 to 0.047 ps at every doubling of the quiet from 60 ps up to
7.68 ns, 0.276 ps in all. Net 13 of the kit netlist, between the PFETs M16 and M17, is pushed above
VDD by the edge (0.768 V a settle after it) and leaks back for ns. The clock-to-output tables are
therefore for D settled 80 ps before the clock ramp begins (quiet plus GAP), and the long-quiet
figure stands in `signoff/pending` (`design:delay:quiet_drift`).

## Capture studies

The study `python -m fuage.char.capture_study BEFORE AFTER` compares two sets of Liberty files table
by table at the index points they share, and fails when a delay or slew moved by more than 0.05 ps or
a setup, hold or pulse value by more than 0.1 ps (the search bracket). Run on the committed samples
of f3b0dfe against the build of 07a2bcc (`fuage run scenarios/ci.toml` with 2 workers, 2026-12-20),
it passed:

| kind | points compared | largest move (ps) | where |
|---|---|---|---|
| delay | 468 | -0.0060 | tt_0p70v_25c cell_fall at 240 ps, 11.52 fF |
| slew | 468 | -0.0100 | tt_0p70v_125c_1e8s fall_transition at 5 ps, 23.04 fF |
| setup | 322 | +0.0539 | tt_0p70v_125c_1e8s fall_constraint at 80 ps, 240 ps |
| hold | 336 | -0.0379 | tt_0p70v_125c_1e8s fall_constraint at 160 ps, 240 ps |
| pulse | 84 | +0.0395 | tt_0p70v_25c when D fall_constraint at 160 ps |

Every index point was on both sides, leakage did not move, and internal energy and pin capacitance
moved by at most 0.40% and 0.24%. On the two CI cores `fuage run` took 0.647 s of CPU a capture
(ci_issue16_1) against 0.852 s for f3b0dfe on the same day (today_before), and setup, hold, pulse
and reference captures took 40% to 63% less in a side-by-side pair of runs (reports/budget.md). The constraint moves are of the size that two builds of f3b0dfe
itself differ by: a build with 6 workers and the committed samples (built by CI with 2) differed by
up to 0.0505 ps in setup and 0.0373 ps in hold, in the same column of 240 ps clock slew. With
captures from stored states a build of 98a2f2c with 4 workers gave Liberty files byte for byte equal
to the committed samples, which CI builds with 2.

The same study, run on the committed samples of 2e08837 against the build of 6552eb7 (`fuage run
scenarios/ci.toml` with 4 workers, 2026-12-21), gives the moves of the settled start. It fails by
design, because the tables at heavy loads were wrong.

| kind | tt_0p70v_25c | tt_0p70v_125c | tt_0p70v_125c_1e8s |
|---|---|---|---|
| delay | +1.902 ps, cell_fall at 5 ps, 46.08 fF | +4.500 ps, the same | +6.412 ps, the same |
| slew | -0.156 ps, fall_transition at 5 ps, 46.08 fF | -0.511 ps, the same | -0.766 ps, the same |
| setup | +0.172 ps, rise_constraint at 80 ps, 80 ps | +0.172 ps at 40 ps, 80 ps | +0.261 ps at 40 ps, 80 ps |
| hold | -0.009 ps | -0.019 ps | -0.051 ps |
| pulse | +0.062 ps, when !D rise_constraint at 10 ps | +0.063 ps at 20 ps | +0.078 ps at 10 ps |
| internal energy, largest share | 13.1%, QN fall_power at 320 ps, 46.08 fF | 20.8%, the same | 27.9%, the same |
| pin capacitance, largest share | 1.1%, D fall_capacitance | 1.3% | 1.4% |

Leakage did not move. At the fresh corners every delay and slew at 11.52 fF and below moved by at
most 0.015 ps, and at 23.04 fF by up to 0.15 ps (25 C) and 0.46 ps (125 C). The aged corner moves at
every load (up to 0.54 ps at 11.52 fF), because its delay comes from the fit, whose runs had the same
unsettled start. The setup moves come from the
states of the constraint captures, which now settle for 179 ps instead of 69 ps after their write.
signoff's ngspice agrees: the table and signoff's run at tt_0p70v_125c, 80 ps and 46.08 fF, CLK to QN
rise, are 278.7 and 279.7 ps (278.3 and 279.7 ps before). The kit median of tt_0p70v_25c is 4.081%
for delays and slews both before and after, and 18.91% for constraints after against 19.06%
before.

## Runner

Each worker keeps one ngspice process in pipe mode (`ngspice -p`) in its own run folder. A deck is
split at its `.control` line. The part before it is the circuit, which the worker loads with
`source` and keeps loaded while the next deck brings the same circuit. The commands are sent without
their comment lines (`*` or `#`), between two `echo` commands of markers that the runner numbers
itself, and only what ngspice prints between the two markers is read for measurements and errors.
Standard error is merged into standard output, because ngspice writes its errors there and a pipe
that nobody reads stops the process once it fills. For the same reason the commands are written from
a thread of their own while the output is read. A command of pipe mode keeps its case where a batch
run lowers it, so the commands are lowered first (`dc VG` would otherwise miss the source `vg`).

Pipe mode echoes every command it reads, behind a prompt (`ngspice 12 -> `), behind one `>` for each
level of an open `while` or `if`, or bare for the first command of a session. It wraps that echo at
the terminal's width: with no TERM the echo of a long deck comment came back as its tail behind `<`,
and the word "failed!" in it stopped every Vt extraction, while at 80 columns a 79-character `meas`
line came back split by a carriage return. A session therefore runs with an environment of its own
(HOME at the run folder, TERM=dumb, COLUMNS=4096), a command longer than 4,032 characters is refused
before it is sent, and each echo is dropped by matching it with the text that was sent. An echo that
does not come back as sent fails the deck rather than being read as output, and so does an error
that ngspice prints while it starts, ahead of the first marker.

Most decks print their measurements as `name = value` lines. A deck that hands over a whole sweep
(the device tables) writes it instead with `write LABEL.raw VECTORS`, with the label in lower case
because the command is lowered, and lists each vector with its length in `Deck.raw`. The runner
deletes the file before the run and reads it with spicelib's `RawRead` after a clean run. A file that
is missing, cut short or unreadable, a missing vector or one of another length fails the deck with
its path. The vectors are cached with the printed values, and the file's name is left out of the
cache key, so decks that differ only in their label still share an entry.

A capture must not depend on what its session ran before. Every bench point sets every input source
and every output load, and `Bench.deck` refuses a point that does not. A deck that runs `option`,
`set`, `alterparam` or the like leaves its session to reload the circuit before the next deck. A
deck with an error line, a missing measurement or a session that ends is failed with its path and the
last lines of its output, and its session is closed. `tests/test_runner.py` holds the cases: the
same deck alone and after another with other waves, loads, an `option` command or a failure.

The runner counts captures per stage (delay, settle, pins, leakage, references, setup_rising,
hold_rising, setup_falling, hold_falling, min_pulse_width, duty), prints a progress line every 100
captures with the captures each stage expects, and the flow prints each corner's count by stage.
What a stage expects is planned before the run starts (`fuage/plan.py`), from each corner's cells
with their methods, the table kinds and the captures a point that each search took in ci_issue23:
2.15 a shipped delay point of each delay arc of a direct cell (2 for a fitted cell, whose grid is
not refined), with one clock-to-output arc for a flip-flop or clock gate and both arcs for a latch,
8 a load for the settle proof of a clock-to-output arc on about 9.5 refined loads (half that for a
latch's D to Q arc, which has the settle variant alone), 3.6 a setup or hold point and 6.6 a pulse
point, 54 references a flip-flop corner that searches constraints (for a latch one a data slew and
edge of its setup, so 14, and none for its hold), and for the fit half of the devices kept of every
fitted cell. The latch's rates are the flip-flop's until its own searches are counted. Duty states,
leakage states and pin toggles are counted from the shipped cell. `fuage run` prints the plan, with
the checks' captures as ci_issue23 counted them, and at its end its own count against the
5,700-capture cap of a clean `.ci/run`. The cap is a budget and nothing fails on it.

| deck | points | what one point measures |
|---|---|---|
| `clk_to_q.sp` | slew, per load and output edge | CLK to QN delay and transition of one output edge, the supply charge over its window, and QN where the clock ramp begins and where the window ends |
| `constraint.sp` | one capture | QN where the first timed edge begins, whether QN settles to the captured level, and then its delay from CLK |
| `energy.sp` | input slew | QN before the first input edge, and the supply and pin charge of one input rising and falling with the output held |
| `leakage.sp` | state | every node voltage at the end of a transient that reaches the state |
| `leakage_op.sp` | state | supply current at an operating point started from those voltages |

## Time step

Transients use `tran 1p`, so the largest step is 1 ps. In the step study (fuage/char/study.py,
run on 2026-12-19, `python -m fuage.char.study`) the trapezoidal rule at 1 ps and at 0.5 ps gave CLK
to QN delays and slews within 0.036 ps of each other at 5 ps/0.72 fF, 20 ps/2.88 fF, 80 ps/11.52 fF and
320 ps/46.08 fF, inside the 0.05 ps bound of the architecture.

Constraint and pulse-width captures use Gear integration instead. A capture at the edge of failure can
leave a latch ringing under the trapezoidal rule, and ngspice then crawls in femtosecond steps: one
such capture had not finished after ten minutes, and took 2.5 s with Gear. In the same study Gear at
1 ps moved the delays by at most 0.08 ps from the trapezoidal rule at 0.5 ps, which is below the
0.1 ps bracket of the searches that use it.

## Delay, slew and output energy

The delay grid starts from the shipped 7 by 7 index (5 to 320 ps, 0.72 to 46.08 fF). Bilinear
interpolation at a cell's centre is the mean of its four corners, so the centre shows curvature along
either axis. We estimate each centre's miss from the second differences of the measured grid (the
miss of linear interpolation at an interval's middle is f'' h^2 / 8, taken from the three grid points
on either side and summed over both axes), and measure only the centres whose estimate reaches half
the 1% trigger. Where a measured centre misses by more than 1% in any of the four timing tables, the
midpoints of the cell's lower edges are measured too, and the midpoint goes into each axis whose
edge misses (into both when neither does). One pass is made, and every point of the new grid is then
measured.

The internal energy of an output edge is the energy drawn from VDD over the edge's window, less the
leakage of the state in which the window ends over that window (for CLK to QN fall the state
`CLK * D * !QN`, for the rise `CLK * !D * QN`, read from the leakage stage). The cell's mean leakage
was taken before, but at 125 C the rise's end state leaks 6.66 nW against a mean of 9.61 nW, and
over the longer windows that alone moved the rise energy at 46.08 fF by 0.4% when the window was
doubled. For a rising output we also subtract VDD times the charge put on the load, C times the rise
of the output over the window, rather than C VDD^2, so that an edge into 46 fF that has not fully
settled at the window's end is not charged twice.

## Setup, hold and pulse width

A setup value is t_CLK - t_D and a hold value is t_D - t_CLK, both taken between 50% crossings, so a
data edge that may come after the clock has a negative setup and one that may come before it a
negative hold. Each is the least offset at which the CLK to QN delay has grown by no more than 10%
over its value with the data edge far away (the reference), and the capture still succeeds. Setup
captures the new data level. Hold must keep the old level, so the timed output edge is the other
one. Constraint captures use a 0.72 fF load on QN.

The search stops at a 0.1 ps bracket between a passing and a failing capture and returns the
passing end. Near zero the bracket shrinks to a quarter of the value (down to 0.01 ps), because
signoff disturbs the cell 30% short of the table value and that point must lie outside the bracket.

A table is searched in waves, and each point starts from what its solved neighbours predict:

| prediction | from | mean miss on the committed tables |
|---|---|---|
| parallelogram | f(a, y) + f(x, b) - f(a, b) from a solved rectangle corner, plus the cross term of the cells beyond scaled by area | 0.15 ps |
| between | an inserted point, from its two neighbours and their second difference | |
| extrapolated | the first row and column, the last slope carried on by the ratio of the last two slopes | 0.6 to 0.8 ps |
| nearest | the one solved neighbour | 1.4 ps |
| cold | nothing; first capture at 10 ps, steps of 10 ps | |

A solved neighbour predicts from its crossing, the offset at which push-out reaches the limit,
interpolated in push-out between the two ends of its final bracket (the middle of the bracket when
the failing end failed outright). The table keeps the passing end, which can lie up to a bracket
above the crossing, and that scatter would otherwise be carried into every extrapolation.

The slope ratio overshoots on the pulse tables, whose width grows slowly up to 20 ps of slew, fast
up to 80 ps, and then ever more slowly, so their slew lines are extrapolated as a parabola in log
slew through the three nearest points. `python -m fuage.char.extrapolation` replays every line of
the built tables both ways. On the tables of tt_0p70v_25c and tt_0p70v_125c built by d2c2d2c
(2026-12-20) it gave:

| tables | slope ratio, mean (largest) | parabola in log slew, mean (largest) |
|---|---|---|
| pulse | 3.14 ps (16.44 ps) | 1.96 ps (6.60 ps) |
| setup and hold | 0.62 ps (7.95 ps) | 0.60 ps (4.36 ps) |

Setup and hold keep the slope ratio, because there the two are alike.

A wave is every point that a solved neighbour can predict, fixed before any of its searches runs, so
the captures (and the cache) do not depend on which search finishes first. The first capture goes
half a bracket above the prediction, so a prediction within 0.05 ps closes in two captures. After
that each step aims at the estimated threshold, half a bracket to its passing side, or closes the
bracket when the estimate lies within one bracket of an end. The estimate comes from the push-out
slope that the neighbours had at their thresholds until the search has two push-outs of its own.
Push-out climbs ever faster as the capture nears failure, so a straight line through two passing
captures lands far past the threshold. Close in, push-out grows by a near constant factor per
picosecond (e^0.55 to e^0.6 per ps between push-outs of 0.05 and 0.26 at the first point of
hold_rising fall_constraint at 25 C, read from a probe that logged the searches of the d2c2d2c build),
so once the nearer of two captures has half the limit the estimate is the root of an exponential
through them. Further out push-out can flatten, and there a hyperbola p = c / (x - x0) is taken,
which stops short of the threshold rather than far past it. Once the captures straddle the limit the
exponential through both ends is tried first, and then a secant with the Illinois weight. A secant
that rises is not followed, because far from the threshold push-out flattens and can turn. Until
there is a bracket no step is longer than the first step (1 ps), which doubles each time a step is
cut short. A failing end without push-out means bisection.

The reference is one capture per stimulus, captured level and clock slew, shared by the tables whose
captures have the same history up to the timed clock edge. That history matters: at
tt_0p70v_125c_1e8s the CLK to QN delay with D settled 60 ps before the edge (as in every hold capture)
was 54.007 ps, and with D settled 600 ps before it (as in a setup capture) 53.862 ps, and on the flat
push-out curve of hold_rising fall_constraint at a 320 ps data slew that 0.27% moved the value by
0.58 ps (probe run on 2026-12-20). So setup and hold keep references of their own, a high clock pulse
(whose history is a hold capture's) takes the hold reference of its level, and a low pulse takes a
wide low pulse.

Rise and fall tables of one timing group share their index and are refined together with a 1 ps
trigger. Each interval of each axis is estimated on every grid line from the second differences, as
for the delay grid. An interval whose estimate stays below half the trigger on every line is cleared.
Otherwise the edge midpoint of the line with the largest estimate is searched, and the interval's
midpoint is inserted into the axis when it misses the mean of its ends by more than 1 ps. Lines
further down are searched only while their estimates, scaled by what the searched line measured
against its estimate, reach three quarters of the trigger. An inserted line's points then start from
their own estimates scaled the same way. These decisions are taken on the table values, which the
Liberty interpolates, while a searched midpoint starts from the crossings of its line: the mean of its
ends' crossings less the second-difference estimate made from the crossings. On the DFFHQNx1 tables
at 25 C the estimate ran 1.2 to 2.5 times the measured miss.

min_pulse_width is measured for each `when` of the shipped cell (D and !D) on the 1-D slew index.
rise_constraint is the narrowest high pulse through which the new state is captured within the
push-out limit, and fall_constraint the narrowest low pulse. A pulse narrower than its own ramps
becomes a triangle that does not reach the rail, with its 50% crossings still the width apart. The
two data levels of one polarity are searched as the two columns of one grid, so that the second level
is predicted by the parallelogram through the first. A low pulse can come out faster than its
reference right up to the width at which the capture fails, and there the search steers by the
neighbours' slope and bisects rather than follow a secant.

## Latches

A latch has two delay arcs. CLK to Q (rising_edge) is timed on the opening edge, with D set while
the latch was closed, as a flip-flop's clock edge is. D to Q (combinational) is timed through the
open latch: the state is written with CLK high and D at the old level, and D then moves with the
slew of the index. Both are measured on the delay grid and refined in the same way, and each has its
own settle proof. D to Q has no quiet time before its edge, so only its settle is doubled.

An open latch drifts for longer than any settle that we could afford. At tt_0p70v_25c, D to Q rise at
320 ps and 0.72 fF moved by 0.060 to 0.065 ps at every doubling of the settle after opening, from
1.6 ns to 51 ns, and at 5 ps by 0.041 to 0.047 ps (probe run latch_opensettle on 2026-12-21, kit
netlist with no shift). At tt_0p70v_125c the 5 ps point moved by 0.074 ps at the first doubling. A
capture from an open write therefore starts at the operating point of the open latch, with every
input at its level (a steady state), which is where an endless settle ends. From it the same two
points came out at 59.726 and 22.334 ps, beyond the last transient values of 59.636 and 22.280 ps,
and doubling the settle moved no delay. The hold deck still runs from the operating point, so the
output must stay within the start bound of it. The setup reference starts from the same state.

### Setup and hold at the closing edge

DHLx1 closes on the falling edge of CLK, so its constraints are setup_falling and hold_falling, with
offsets taken between 50% crossings as for the flip-flop. Both kinds start from the open latch
holding the old level.

| kind | stimulus | fails when |
|---|---|---|
| setup | D moves to the new level `offset` before CLK falls | the D to Q delay has grown by more than 10% over the reference, or Q does not end at the new level |
| hold | D moves to the new level `offset` after CLK falls | Q strays more than 10% of VDD from the stored level at any time from the first edge to the end |

The setup reference is the same capture with D 200 ps and both ramps ahead of the closing edge, at
the data slew of the point, because the timed edge is the data edge. Push-out from the opening
clock edge plays no part. A hold capture needs no reference. It measures the furthest excursion of Q
(`excursion.sp`), and the search takes 0.1 x excursion / (0.1 x VDD) as its push-out, so the same
search and the same 10% limit serve both kinds. A capture ends 200 ps plus 24 ps a fF after its
last edge, because data let in as the latch closes needs a D to Q delay and more to show.

A worked capture at tt_0p70v_125c (kit netlist, 20 ps data and clock slews, 0.72 fF, probe run
latch_worked on 2026-12-21):

| table | reference | captures near the limit | value |
|---|---|---|---|
| setup rise_constraint | D to Q 26.370 ps | -0.931 ps: push-out 9.49%; -1.031 ps: 10.09% | -0.931 ps |
| setup fall_constraint | D to Q 30.251 ps | 14.275 ps: push-out 2.21%; 14.186 ps: Q lost the new level | 14.275 ps |
| hold rise_constraint | none | 4.635 ps: Q up by 67.1 mV; 4.535 ps: 73.3 mV | 4.635 ps |
| hold fall_constraint | none | -8.472 ps: Q down by 69.7 mV; -8.572 ps: 72.7 mV | -8.472 ps |

The falling setup fails by lost data before its push-out reaches the limit, and the rising one by
push-out. The criterion is tested on both sides of each limit on a synthetic Q waveform and on the
cell (tests/test_latch.py).

The latch's min_pulse_width is the narrowest high pulse through which Q takes a D set while the
latch was closed and keeps it, within 10% of the CLK to Q delay of a wide pulse.

## Clock gates

ICGx1 is a latch on ENA OR SE that is open while CLK is low, followed by an AND of CLK and the latch
node IQ onto GCLK (`clock_gating_integrated_cell : latch_posedge_precontrol`). The written cell keeps
the shipped `statetable`, the internal pin IQ, `state_function : "CLK & IQ"` on GCLK and the four
`clock_gate_*_pin` attributes, so OpenSTA infers its gating checks (doc/sta.md).

### Gated clock

GCLK follows CLK with the gate open, in three side states: ENA high with SE low or high, and ENA low
with SE high. We refine the delay grid with ENA high and SE low, which is how a design runs the gate,
and measure the two other open states at the four corners and the centre of the refined grid. While
CLK is high the latch is closed, so the side inputs reach GCLK only through coupling into the latch's
input stage. A side state whose delay or slew moves by more than 0.05 ps there, or whose energy moves
by more than 0.5%, is measured on the whole grid and the worst of the states is written. In icg_probe
(tt_0p70v_125c_1e8s, 2026-12-21) the largest moves were 0.0032 ps (rise_transition at 60 ps, 2.88 fF)
and 0.38% (rise_energy at 5 ps, 46.08 fF), so both states stood on the proof. The gated clock has its
own settle proof, with the settle doubled only, because no data edge comes before the clock edge.
The gated clock's captures start from the transient write, as a flip-flop's do. After a rising CLK
the closed latch settles with a tail that adds about 1 aJ to GCLK's small rise_energy (about 0.1 fJ
at 5 ps) at every doubling of the window. Started from the transient write, the doubled settle also
lets the open latch drift less before the edge, and at tt_0p70v_125c_1e8s the two nearly cancel: the
proof passed with 0.30% at most (icg_probe). Started from the operating point of the open latch, as
the latch's D to Q captures are, only the tail is left, and the proof refused rise_energy at 5 ps by
0.59 to 1.06% on every load (run icg_aged, 2026-12-21), against its 0.5%. At tt_0p70v_25c it refuses
both starts (0.53 to 0.78% from the write, run icg25c), so the 25 C build stops there. A longer
window does not help. In a probe of 2026-12-21 (kit netlist, not committed) the tail added 0.8 to
1.0 aJ at each doubling of the window out to 1.7 ns.

The side inputs' setup and hold captures and the open gate's high pulse start with CLK low and the
latch open, so they start at its operating point. Started from the transient write instead, ENA's
hold limits at 280 ps slews came out about 1.2 to 1.4 ps later at tt_0p70v_125c_1e8s.

The group `combinational_fall when (!ENA * !SE)` times a real edge. GCLK is high only if the latch
held 1 when CLK rose, so in this state ENA and SE have fallen during the high phase and the falling
CLK edge both ends the pulse and lets the latch take the low enable. We reach that state by writing the
gate open, raising CLK, and dropping ENA, and time the falling edge from there. It is measured on the
open gate's refined grid and has a settle proof of its own, with both the settle and the quiet time
before the edge doubled. At tt_0p70v_125c_1e8s it came out 0.17 ps slower than the open gate at 5 ps
and 0.72 fF (icg_probe). With the gate closed for the whole cycle GCLK does not move, and such a cycle
has no delay to write.

| group | tables | from |
|---|---|---|
| CLK to GCLK, no `when` | cell_rise, rise_transition, cell_fall, fall_transition | the open gate, the fall tables the larger of the open and the closed falling edge at each entry |
| combinational_fall when (ENA) + (!ENA * SE) | cell_fall, fall_transition | the open gate |
| combinational_fall when (!ENA * !SE) | cell_fall, fall_transition | the enable dropped in the high phase |

The energy of a CLK edge that moves GCLK goes into GCLK's tables by `when`. The closed group's
rise_power is a scalar 0, because a rising CLK leaves the closed gate's output low. CLK's own group of
the open gate has a scalar 0 for its rising edge, which moves GCLK, and for its falling edge the
energy of the edge that opens the latch on an enable that rose in the high phase, which leaves GCLK
low (1.305 fJ at 20 ps and 0.72 fF at tt_0p70v_125c_1e8s, from the review of the clock-gate method).
CLK's closed state is toggled as any other input.

### Setup and hold of the side inputs

A setup or hold of ENA decides whether the cycle that the next rising CLK starts goes through the
gate. SE is searched in the same way with ENA low. The shipped cell also has unconditioned groups for
both pins. With the other side input high the gate is open whatever the pin does, so there is no
constraint in that state, and each unconditioned group is written from the search of its `when`
group.

| table | stimulus | the cycle must | fails when |
|---|---|---|---|
| setup rise_constraint | ENA rises `offset` before CLK rises | pass | GCLK's delay from CLK grows by more than 10% over the reference, or the pulse is lost |
| setup fall_constraint | ENA falls `offset` before CLK rises | be blocked | GCLK strays more than 10% of VDD above 0 at any time after the first edge |
| hold rise_constraint | ENA rises `offset` after CLK rises | be blocked | as for setup fall |
| hold fall_constraint | ENA falls `offset` after CLK rises | pass | as for setup rise |

A runt on GCLK is a failure even when the latch settles later, because the flip-flops behind the
gate may take it as a clock. The reference is the same capture with the ENA edge 200 ps and both ramps
away from the clock edge, at the clock slew. Excursions map onto push-out as for the latch's hold.

A worked capture at tt_0p70v_125c_1e8s (aged netlist of icg_probe, 20 ps data and clock slews,
0.72 fF, captures from the operating point of the open latch, probe run icg_worked2 on 2026-12-21):

| table | reference | captures near the limit | value |
|---|---|---|---|
| setup rise_constraint | CLK to GCLK 18.357 ps | 48.657 ps: push-out 10.09%; 48.757 ps: 9.90% | 48.757 ps |
| setup fall_constraint | none | 39.134 ps: GCLK pulses to 700 mV; 39.234 ps: 3.2 mV | 39.234 ps |
| hold rise_constraint | none | -40.833 ps: a runt of 112.0 mV; -40.733 ps: 54.3 mV | -40.733 ps |
| hold fall_constraint | CLK to GCLK 18.352 ps | -29.525 ps: push-out 10.41%; -29.425 ps: 9.95% | -29.425 ps |

The blocked setup fails abruptly, from a full pulse to a few mV within 0.1 ps, while the blocked hold
lets through a runt that grows over a few tenths of a ps.

### Clock pulse width

A clock pulse can be too narrow in four ways, and each is searched along the slew index with the
push-out search of the constraints.

| capture | group and table | state before the pulse | fails when |
|---|---|---|---|
| open_high | open gate, rise_constraint | gate open, CLK low | GCLK's pulse peaks below 90% of VDD |
| open_low | open gate, fall_constraint | gate open, CLK high | GCLK's dip stays above 10% of VDD |
| open_take | open gate, fall_constraint | IQ low with CLK high, then ENA rises | GCLK's delay from the edge that ends the pulse grows by more than 10% over a 300 ps pulse, or the pulse is lost |
| closed_take | closed gate, fall_constraint | IQ high with CLK high, then ENA falls | GCLK strays more than 10% of VDD above 0 after the edge that ends the pulse |

The open group's fall_constraint is the larger of open_low and open_take at each slew. At
tt_0p70v_125c_1e8s and 20 ps the four came out at 17.46, 19.11, 37.50 and 36.60 ps, so a low pulse is
limited by the latch taking the new enable and not by GCLK's swing (probe run icg_pulse2 on the aged
netlist of icg_probe). In the run icg_aged the four tables took 152 captures and 7 references for
the 28 points. CI leaves all pulse-width tables to the main job.

### Input pins and leakage

Each input's energy table is the largest over the reachable states that its `when` leaves open, the
pin itself low before the toggle (CLK high in the opening states above), and IQ written by the
statetable while CLK is low and held while it is high. Pin capacitance comes only from edges that
leave GCLK alone, as for the flip-flop. ENA's and SE's groups hold six states each. The leakage
states are reached by writing IQ through the open latch, raising CLK where the state has it high,
and then setting ENA and SE.

## Constraint check

`fuage check constraint` holds the setup, hold and pulse-width tables of the built Liberty to the
2 ps of `[constraint] max_error_ps`. For every cell and corner of scenarios/ci.toml it takes the list
of tables from the shipped cell's arcs (setup_rising and hold_rising, and min_pulse_width for each
`when`, each with rise_constraint and fall_constraint), so a table that the build left out fails
rather than being skipped. A table that the scenario leaves to the main job is not listed. A clock
gate's unconditioned ENA groups are judged by the search of their `when !SE` twin at the same point,
because the characterisation writes them from the same search and the stimulus would be the same.
A clock gate's pulse table is searched with the captures of Clock pulse width. Where it is the larger
of two limits (the open gate's fall_constraint), each is searched down to a 1 ps bracket, and the
largest limit lies between the larger failing end and the larger passing end. Each table is read at fixed points and interpolated by the check's own
code, bilinear on the 2-D tables and linear on the pulse tables.

| tables | points (ps) |
|---|---|
| setup_rising, hold_rising | data 27 with clock 57, data 280 with clock 280 |
| min_pulse_width | clock 27, clock 280 |

280 ps lies in the last interval of both axes whether or not refinement inserted 240 ps, and 27 and
57 ps are not midpoints of the shipped index, so refinement can never put a grid line on them.

At each point we run a search of our own against the netlist that was characterised. It shares only
the testbench of one capture with the characterisation (`Flop.constraint_point`, `Flop.pulse_point`
and `constraint.sp` with Gear) and uses its own runner under build/check/constraint. A capture passes
as in the characterisation: QN must end at the captured level, and its delay from CLK may be at most
10% over the reference. There is one reference per history, captured level and clock slew: setup
captures take one with D settled 300 ps ahead of the clock, hold captures and high pulses one whose D
changes 60 ps ahead of the clock edge and 300 ps after it, as in a hold capture, because the delay
remembers that history (0.27% at tt_0p70v_125c_1e8s, see Setup, hold and pulse width). Low pulses
take the setup reference, because a low pulse of 900 ps or more at 240 or 280 ps clock slew with D
high never finishes in ngspice-45, even with Gear, so no reference is taken from a wide pulse. In a
probe of 2026-12-20 (not committed), setup captures 300 and 800 ps ahead and wide high and low pulses
gave references within 0.01 ps of each other at 280 ps clock slew at 25 C, and a setup capture and a
wide low pulse differed by 0.03 ps at 27 ps.

The search starts half a picosecond above the Liberty value, on its passing side, and the step of
1 ps doubles until one capture passes and one fails, so a value that holds is settled by two captures.
The verdict rests on the bracket alone, so where the search starts changes only its cost. Started cold
at 0 ps with 8 ps steps, the searches of ci_issue17 took 186 captures for 28 points. The bracket is then
narrowed by a secant on log push-out, which is nearly straight close to the failure. Each secant
point is moved a quarter of a picosecond towards the end that the last capture did not move, so the
next capture tends to close the bracket from the other side. When the failing end has no push-out
(the flop never captured), the secant goes through the passing end and the nearest passing trial
beyond it, and a secant that would reach further below the passing end than those two trials lie
apart is dropped. We bisect when there is no secant or when two steps have not halved the bracket.
The search stops at a 1 ps bracket once that bracket settles the comparison, and otherwise goes on
down to 0.1 ps.

The error of a point is the distance from the Liberty value to the far end of the bracket, so it is
an upper bound and a point passes only when the whole bracket lies within 2 ps. A missing table, a
value that does not parse or a point outside the table fails the check and is named in the verdict
line. A missing Liberty file or netlist is an error, and so is a search that finds no bracket within
16 captures or 400 ps. No probe goes further out than 400 ps, to keep clear of the hanging pulses.

The figures below come from `FUAGE_JOBS=2 python3 -m fuage.check.constraint` on 2026-12-20 with an
empty cache, against the Liberty of that day's CI build (the same text as liberty/*.lib). It passed.

| corner | points | captures (references) | CPU | worst error |
|---|---|---|---|---|
| tt_0p70v_25c | 16 | 94 (6) | 113 s | 1.65 ps, min_pulse_width when D fall_constraint at 280 ps |
| tt_0p70v_125c_1e8s | 16 | 101 (6) | 107 s | 1.41 ps, min_pulse_width when D fall_constraint at 280 ps |

The largest setup or hold error was 1.40 ps (setup_rising fall_constraint at data 27 ps, clock 57 ps,
25 C). The pulse tables carry the largest errors in their last interval, where no point is inserted.
Note that these are bounds. Searched on down to a 0.1 ps bracket the same day, the 25 C pulse at
280 ps lay about 0.75 ps from the Liberty value and the setup point about 0.4 ps.

## Leakage

Leakage is the power drawn from VDD at the DC operating point of each state that the shipped cell
lists. A transient is no substitute here. A few hundred pA drown in the integrator's charge
tolerance, and the nodes between stacked off devices take tens of ns to settle: the same state read
1 ns, 5 ns and 20 ns after its last edge gave 1.37 nW, 380 pW and 218 pW.

Each state is therefore reached in a transient, every node (cell nets, inner nodes of the PM_
parasitic subcircuits, and the inner drain and thermal nodes of each OSDI device) is read at its end,
and an operating point is started from those voltages with `.nodeset`. Whether that operating point
converges depends on small changes of its start, so we try six variants in a fixed order (three node
sets, each with the sparse and the KLU solver) and keep the first that holds the state. A variant
holds the state when every cell net that sat within 20% of a rail at the end of the transient stays
on that side of VDD/2. A state that no variant holds stops the stage.

## Input pins

Pin capacitance is the charge drawn from the input's source over one edge divided by VDD, at the
20 ps index slew, taken as the largest over the states in which the edge leaves the output alone.
A latch's data pin also counts the open latch, where its edge does switch the output, because there
it drives the storage node through the pass gate. On DHLx1 the closed states alone gave 0.486 fF
rising and 0.428 fF falling at tt_0p70v_25c, against 0.538 fF both ways with the latch open (probe
run review17_pin_open, 2026-12-21).
Input energy tables follow the shipped `when` states. When a rising clock edge in a state would
switch the output, its energy belongs to the output's table, and the pin table holds a scalar 0.
Where neither clock edge switches the output, one clock pulse from low gives both the rise and the
fall energy of the state. Each edge of a toggle has a window of its own, and the leakage taken out
of it is that of the state the edge leads to (the input at its new level, the output where the
edge leaves it).

## Departures from the architecture

| architecture | built | reason |
|---|---|---|
| one template per measurement kind, `capacitance.sp` and `pulse.sp` among them | capacitance comes from `energy.sp`, pulse width from `constraint.sp` | the stimulus and measurements are the same |
| leakage from `leakage.sp` | transient to reach the state, then an operating point with nodesets | see Leakage |
| a single integration method | Gear for constraint and pulse captures | see Time step |
| operating point at the start of a transient | supply ramp from 0 V | the operating point does not converge at 25 C |
| `d_to_q.sp` for the transparent latch | D to Q from `clk_to_q.sp`, timed from the data edge; the latch's hold from `excursion.sp` | the measurements are the same; a hold is judged on the held level |
| every capture from a write settled by a time that doubling proves | a capture from an open latch starts at its operating point | an open latch drifts for longer than any settle (see Latches) |
| delay over the clock gate's three open side states | one state on the refined grid, the two others at five points, and on the whole grid only if they move | the side inputs reach GCLK only through coupling while the latch is closed (see Clock gates) |

## Rules for parts not built yet

These rules come from the second review of the plan. Each part keeps its rule until it is built, and
its case stands in `signoff/pending`.

| part | rule |
|---|---|
| latch setup and hold (DLLx1) | the criterion is 10% growth of the D to Q delay through the open latch, or lost data, not push-out of the delay from the opening clock edge |
| aged leakage, energy, capacitance and pulse width | measured on the aged netlist, and each kind compared at one point with a separately written simulation or hand calculation, well inside a factor of 2 |
