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
output settle into its load, and only then applies the timed edges.

| deck | points | what one point measures |
|---|---|---|
| `clk_to_q.sp` | slew by load | CLK to QN cell_fall and fall_transition, then cell_rise and rise_transition on a second clock edge, and the supply charge of each edge |
| `constraint.sp` | one capture | whether QN settles to the captured level, and then its delay from CLK |
| `energy.sp` | input slew | supply and pin charge of one input rising and falling with the output held |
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

The delay grid starts from the shipped 7 by 7 index (5 to 320 ps, 0.72 to 46.08 fF). We measure the
centre of every cell, where bilinear interpolation is the mean of the four corners, so curvature along
either axis and the cross term all show. Where a centre misses by more than 1% in any of the four
timing tables, the midpoints of the cell's lower edges are measured too, and the midpoint goes into
each axis whose edge misses (into both when neither does). One pass is made, and every point of the
new grid is then measured.

The internal energy of an output edge is the energy drawn from VDD over the edge's window, less the
cell's mean leakage over that window. For a rising output we also subtract VDD times the charge put
on the load, C times the rise of the output over the window, rather than C VDD^2, so that an edge
into 46 fF that has not fully settled at the window's end is not charged twice.

## Setup, hold and pulse width

A setup value is t_CLK - t_D and a hold value is t_D - t_CLK, both taken between 50% crossings, so a
data edge that may come after the clock has a negative setup and one that may come before it a
negative hold. Each is the least offset at which the CLK to QN delay has grown by no more than 10%
over its value with the data edge far away, and the capture still succeeds. Setup captures the new
data level. Hold must keep the old level, so the timed output edge is the other one. The offset is found by a secant on push-out between a passing and a failing capture, with
the Illinois weight, and by bisection while the failing end has no push-out. The search stops at a
0.1 ps bracket and returns the passing end. Near zero the bracket shrinks to a quarter of the value
(down to 0.01 ps), because signoff disturbs the cell 30% short of the table value and that point must
lie outside the bracket. It starts from the mean of two bracketing neighbours
where they are known, else from the nearest one, with a 1 ps first step (10 ps when cold).

Rise and fall tables of one timing group share their index, so they are refined together with a
1 ps trigger. In the fourth ci build of 2026-12-19 hold_rising gained 240 ps on both slew axes, the
last interval that the design review pointed at, while no centre of setup_rising missed by more than
1 ps (its own table bends less than the shipped one there). The delay grid of the same build grew to
9 slews (120 and 240 ps added) by 10 loads (1.08, 2.16 and 4.32 fF added).

min_pulse_width is measured for each `when` of the shipped cell (D and !D) on the 1-D slew index.
rise_constraint is the narrowest high pulse through which the new state is captured within the
push-out limit, and fall_constraint the narrowest low pulse. A pulse narrower than its own ramps
becomes a triangle that does not reach the rail, with its 50% crossings still the width apart.

Constraint captures use a 0.72 fF load on QN.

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
Input energy tables follow the shipped `when` states. When a rising clock edge in a state would
switch the output, its energy belongs to the output's table, and the pin table holds a scalar 0.

## Departures from the architecture

| architecture | built | reason |
|---|---|---|
| one template per measurement kind, `capacitance.sp` and `pulse.sp` among them | capacitance comes from `energy.sp`, pulse width from `constraint.sp` | the stimulus and measurements are the same |
| leakage from `leakage.sp` | transient to reach the state, then an operating point with nodesets | see Leakage |
| a single integration method | Gear for constraint and pulse captures | see Time step |
| operating point at the start of a transient | supply ramp from 0 V | the operating point does not converge at 25 C |

## Rules for parts not built yet

These rules come from the second review of the plan. Each part keeps its rule until it is built, and
its case stands in `signoff/pending`.

| part | rule |
|---|---|
| latch setup and hold (DHLx1, DLLx1) | the criterion is 10% growth of the D to Q delay through the open latch, or lost data, not push-out of the delay from the opening clock edge |
| clock gate blocked cycles (ICGx1) | a cycle that must be blocked fails on any excursion of GCLK above 10% of VDD, so a runt pulse is a failure even when the latch later settles to 0 |
| aged leakage, energy, capacitance and pulse width | measured on the aged netlist, and each kind compared at one point with a separately written simulation or hand calculation, well inside a factor of 2 |
