# Fuage

Fuage writes aged timing models for ASAP7 sequential cells. It states a threshold-shift model for
bias temperature instability (NBTI on PFETs, PBTI on NFETs, dVt = f_AC(Sp) x K_DC x t^n), sizes
each transistor's shift by its own stress duty, and characterises the shifted cells with ngspice on
the kit's own netlists and BSIM-CMG model cards. Every number in its Liberty comes from its own runs.

What is built so far takes DFFHQNx1_ASAP7_75t_R through sign-off fresh at tt_0p70v_25c and
tt_0p70v_125c, and aged at tt_0p70v_125c_1e8s, where its delay and slew come from per-device
sensitivities fitted on the fresh 125 C tables. The latch DHLx1_ASAP7_75t_R and the clock gate
ICGx1_ASAP7_75t_R are signed off at tt_0p70v_125c_1e8s, characterised directly on their aged
netlists. The parts are the kit reader, duty engine (all six cells), drift law
with assumed parameters, netlist writer, decks and runner, characterisation, sensitivity fit, Liberty
writer, OpenSTA derate files, device tables, the report after signoff, and the checks zero, aged, vt,
drift, duty, device, kdc, constraint, heldout and derate. What is not built yet is listed in
`signoff/pending`.

## Set-up and use

Both commands install the Python package and its dependencies first. Among them, spicelib reads
the raw files that the device sweeps write (`fuage/spice/raw.py`). Its netlist editor is not used,
because it cannot parse the kit's device lines with their `$X=` layout notes, so the netlist writer
is our own.

    make run      # the main job: fuage run scenarios/ci.toml
    make check    # the tests: unit tests, the CI sample, every fuage check, signoff, the report

Each corner of a scenario names the cells that it builds, and how each one is built, in a table
from cell name to method:

    cells = { DFFHQNx1_ASAP7_75t_R = "fit", DHLx1_ASAP7_75t_R = "direct" }

| method | delay and slew | every other table |
|---|---|---|
| `direct` | ngspice runs on this corner's own netlist, on the refined grid | ngspice runs on this corner's own netlist |
| `fit` | the sensitivities fitted on the base corner, at this corner's shifts | ngspice runs on the aged netlist |

The base of an aged corner is the one fresh corner with the same model card, VDD and temperature. A
fitted cell must sit at an aged corner whose base builds it too, every cell of the top-level `cells`
must be built at some corner, and the scenario reader refuses anything else with the corner and the
cell that break the rule.

The CI sample (`scenarios/ci.toml`) builds DFFHQNx1_ASAP7_75t_R directly at tt_0p70v_25c and
tt_0p70v_125c and takes its aged delay and slew at tt_0p70v_125c_1e8s from the fit. It builds
DHLx1_ASAP7_75t_R and ICGx1_ASAP7_75t_R at tt_0p70v_125c_1e8s only, directly on their aged netlists,
because a fresh base and a fit of their own would double their cost. These two therefore have no
derate factors, and the derate file and the report name them with that reason. The sample also names
per corner the table kinds that it writes, so that a clean `.ci/run` stays within its budget of 5,700
captures. At the fresh corners it writes delay, slew, pin capacitance, leakage and energy, and leaves
out the setup, hold and min_pulse_width groups. At tt_0p70v_125c_1e8s it searches setup and hold, and
leaves out two more parts, which the main job writes:

| left to the main job | captures in the probe runs | where it is named |
|---|---|---|
| min_pulse_width of DFFHQNx1, DHLx1 and ICGx1 | about 260 with references, and their check points | `design:ci:main_job_tables` |
| ICGx1's setup_rising and hold_rising groups on SE (`main_job_pins`) | 854 with references (icg_probe) | `design:ci:main_job_tables` |

A corner names the pins whose setup and hold groups it leaves to the main job in a table from cell
name to pins, `main_job_pins = { ICGx1_ASAP7_75t_R = ["SE"] }`. The Liberty of a corner says in its
header what it leaves out, and signoff notes the missing groups. `scenarios/icg_aged.toml` builds
ICGx1 at the same aged corner with those groups, outside CI, and `fuage check constraint --scenario
scenarios/icg_aged.toml` checks them. The main scenario
(`scenarios/asap7_bti.toml`) writes every table kind of every cell at every corner, directly at the
fresh corners and through the fit at the aged ones. `fuage run` prints its planned captures by stage
at the start and its count against the cap at the end.

The machine must provide ngspice 45 with OSDI support, the ASAP7 kit under `$PDK_ROOT/asap7`,
OpenROAD-flow-scripts under `$FLOW_HOME` (for the shipped Liberty headers and arcs), OpenSTA (`sta`),
Yosys, and `signoff`, the sign-off command of this project. The CI sample has two signoff
configurations, `signoff/fuage.toml` for the fresh corners and `signoff/fuage_aged.toml` for the aged
one, and `make signoff` runs both. A library is signed off only when the last line of its
`signoff run` is `SIGNOFF PASS`.

`fuage devices scenarios/ci.toml` writes the Id and Vt tables of single devices for each corner of
the scenario (about 15 s on two cores), and `--shift-mv` adds an ageing shift to every device
(doc/devices.md).

`fuage report ci` writes the report of each corner once `make signoff` has judged the libraries. It
reads the signoff configurations that the scenario's `signoff` key names, and it refuses a signoff
report of other Liberty files (doc/sta.md).

`FUAGE_JOBS` sets how many ngspice runs go side by side (default: one per core).

## Outputs

| path | content |
|---|---|
| `build/ci/duty/CELL.csv` | stress duty of every device of the six cells, its shift at each aged corner, the state table |
| `build/ci/netlists/CORNER/CELL.sp` | cell netlist for ngspice, with DELVTRAND on every device |
| `build/ci/char/CORNER/CELL.json` | measured tables in SI units, with the hashes of their inputs |
| `build/ci/fit/CELL.json` | sensitivities of a cell at the fresh base corner, with the inputs' hashes and the held-out verdict per table |
| `build/ci/fit/heldout.csv` | fitted against direct aged delay and slew at the held-out vectors and points |
| `build/ci/lib/CORNER/fuage_CORNER.lib` | the library |
| `build/ci/sta/CORNER.derate.tcl` | OpenSTA cell-delay derates of an aged corner against its fresh base |
| `build/ci/sta/CORNER.faster.csv` | every arc and table point that ageing makes faster, with both values |
| `build/ci/report/CORNER.md` | the report of a corner, with its histograms (`fuage report ci`, after signoff) |
| `build/ci/device/CORNER/*.csv` | Id over Vgs and Vds, and Vt, of every flavour, polarity and fin count (`fuage devices`) |
| `liberty/` | committed samples, compared with the rebuilt ones by signoff |

The design is described in `doc/`. The drift parameters in `params/bti_assumed.toml` are assumed
and uncalibrated, and every aged file says so.
