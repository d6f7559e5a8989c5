# Derates for OpenSTA, and the report after signoff

## Derate file

`fuage derate SCENARIO` (also the last stage of `fuage run`) compares each aged corner's library with
its fresh base and writes `build/SCENARIO/sta/CORNER.derate.tcl`. The base is the one corner of the
scenario with the same model card, VDD and temperature and a stress time of 0 (tt_0p70v_125c for
tt_0p70v_125c_1e8s). If there is none, or more than one, the stage stops and names the aged corner.

For every cell_rise and cell_fall table of the aged library we take the ratio aged over fresh at each
of the aged table's own points. The fresh value there is read from the fresh table of the same arc,
bilinear between its points and exact on a shared point, so the two libraries need not share an index.
An aged point outside the fresh index is refused rather than extrapolated. Arcs are matched by cell,
pin, related_pin, timing_type, timing_sense and when. An aged arc with no fresh partner stops the
stage, and a fresh arc that the aged library lacks is named in a comment of the file, because no
factor covers it.

A cell that the aged library holds and the base library does not hold at all gets no factors,
because there is no fresh table to divide by. In CI this is DHLx1, which is characterised directly
at tt_0p70v_125c_1e8s and built at no fresh corner, so the CI derate file covers DFFHQNx1 alone. The
stage takes the reason from the scenario (the corner's cells that its base does not build), prints
it, and writes it into the file as a comment:

    # no factors for DHLx1_ASAP7_75t_R (no base corner in this scenario: characterised directly at tt_0p70v_125c_1e8s)

The stage stops when the libraries and the scenario disagree, that is when an aged cell without a
fresh partner has no reason, or a cell that the scenario leaves out has a partner or is not in the
aged library. Outside a scenario (`python3 -m fuage.sta.derate`) such a cell is left out with the
reason that the fresh library does not hold it.

The late factor of a cell is the largest of these ratios and the early factor the smallest, and each
is written with `set_timing_derate -cell_delay -late|-early -rise|-fall` scoped to the cell of the
fresh library (`[get_lib_cells fuage_tt_0p70v_125c/DFFHQNx1_ASAP7_75t_R]`). A design is timed with the
fresh library and the derate file together, and the aged library must not be read into the same
session. In a trial on 2026-12-20 that read both test libraries of `tests/cases/derate` into one
session, OpenSTA timed the cells with the tables of the library read last, so the ageing would be
counted twice.

A factor below 1 is written as it is. Ageing can make an arc faster (the planning probe saw M10 speed
up DFFHQNx1's falling edge), and clamping such a factor to 1 would make the early (hold) analysis
optimistic. Every table point that is faster aged than fresh goes to
`CORNER.faster.csv` beside the derate file, with both values, and the report lists them.

The file starts with the two libraries it was made from and their sha256, and with the aged library's
statement that its drift parameters are assumed and uncalibrated.

## Which edge -rise and -fall select

OpenSTA files a cell-delay derate under the edge at the arc's input, not at its output. We found this
from a run, not from the manual, and it changes what the factors must be. The run is
`tests/test_derate_check.py::test_opensta_files_cell_delay_derates_by_input_edge` (OpenSTA 3.1.0,
2026-12-20). It sets late factors 1.1 (-rise) and 1.3 (-fall) and early factors 0.9 (-rise) and 0.7
(-fall) on the two cells of the test library pair in `tests/cases/derate`, each placed between ports
at 20 ps and 2 fF:

| arc | fresh delay (ps) | OpenSTA max (ps) | OpenSTA min (ps) | factors applied |
|---|---|---|---|---|
| DFFHQNx1 CLK rise to QN rise | 60 | 66.0000 | 54.0000 | -rise |
| DFFHQNx1 CLK rise to QN fall | 58 | 63.8000 | 52.2000 | -rise |
| TESTINVx1 A fall to Y rise | 18 | 23.4000 | 12.6000 | -fall |
| TESTINVx1 A rise to Y fall | 15 | 16.5000 | 13.5000 | -rise |

So a factor is the extreme ratio over the arcs that start on that input edge. For an edge-triggered
arc the input edge is the clock edge of its timing_type, for a positive_unate arc it is the output
edge, for a negative_unate arc the opposite one, and a non_unate combinational arc counts under both.
A flip-flop such as DFFHQNx1 therefore gets only -rise factors, which cover QN rise and QN fall
together, and no -fall line, because OpenSTA would never use one. The ratio range of each output edge
is still given in a comment above the cell's factors and in the report.

As an example, the committed samples in `liberty/` give the file below
(`python3 -m fuage.sta.derate liberty/fuage_tt_0p70v_25c.lib liberty/fuage_tt_0p70v_125c_1e8s.lib
build/trial/tt_0p70v_125c_1e8s.derate.tcl`, 2026-12-20). The fresh sample is at 25 C and the aged one
at 125 C, so these ratios mix temperature with ageing and are not meaningful as derates. They only
show the shape of the file.

    # DFFHQNx1_ASAP7_75t_R, ratios by output: QN rise 1.032785 to 1.162878; QN fall 1.031041 to 1.133931
    # late rise: DFFHQNx1_ASAP7_75t_R CLK to QN (rising_edge) cell_rise at 5 ps, 46.08 fF, fresh 239.578 ps, aged 278.6 ps
    set_timing_derate -cell_delay -late -rise 1.162878061 [get_lib_cells fuage_tt_0p70v_25c/DFFHQNx1_ASAP7_75t_R]
    # early rise: DFFHQNx1_ASAP7_75t_R CLK to QN (rising_edge) cell_fall at 320 ps, 0.72 fF, fresh 97.9379 ps, aged 100.978 ps
    set_timing_derate -cell_delay -early -rise 1.031041098 [get_lib_cells fuage_tt_0p70v_25c/DFFHQNx1_ASAP7_75t_R]

`python3 -m fuage.sta.derate FRESH AGED OUT.derate.tcl` writes such a file for any pair of our
libraries, for trials outside a scenario.

## The derate check

`fuage check derate` judges every aged corner of `scenarios/ci.toml` in three parts, with the limit of
`[derate]` in `spec/limits.toml`.

| part | compared | passes when |
|---|---|---|
| factors | each factor of the file against the largest or smallest ratio computed from both Liberty files by the check's own reader, interpolation and edge rule | within 1e-6, with no factor missing, none for an edge that no arc starts on, none set twice, the two libraries named with their present sha256, and the drift statement present |
| OpenSTA | each cell delay of `tests/cases/derate_path.v` with the fresh library and the derate file, max and min, rise and fall | equal to the fresh table value times the factor from the libraries, to the 4 printed decimals, with no warning or error while OpenSTA reads the derate file |
| faster points | `CORNER.faster.csv` against the points whose aged value the check reads below the fresh one | the same points, none left out and none added |
| cells left out | the `# no factors for` lines of the file against the aged cells that the check finds without a fresh partner | every such cell named with a reason, no other cell named, and no factor set for a named one |

The OpenSTA testbench is `fuage/sta/derate_path.tcl`. Every cell of the netlist sits between ports,
with the clock transition, the input transition and the output load set to the second slew and the
second load that every delay table of the fresh library shares, so the Liberty delay is a table value
and needs no interpolation. The check refuses a reported arc whose slew or load is not on the grid.

OpenSTA keeps times in seconds as single-precision floats and converts them back to ps in single
precision. The hand-scaled value is rounded at the same steps, because a product taken in double
precision misses the last printed digit now and then (52.6047 ps times 1.162878061 gives 61.1728, and
OpenSTA prints 61.1729). `test_single_precision_matches_opensta_at_every_grid_point` compares this
rounding with OpenSTA at all 360 max and min, rise and fall delays of the committed 25 C sample.

A delay that prints the same with the right factor as with another factor of the cell, or unscaled,
could hide a swapped edge or sense. The check then says it cannot tell and exits with ERROR. Equal
factors are no hazard, because a swap between them changes nothing. A missing tool or file, a
garbled Liberty or derate line, or a report that does not parse is also an ERROR, never a FAIL.

## The report

`fuage report SCENARIO` runs after `signoff run`, and `make check` runs it after `make signoff`. It
reads every signoff configuration that the scenario's `signoff` key names. For ci these are
`signoff/fuage.toml` (the fresh corners, with the planted faults) and `signoff/fuage_aged.toml` (the
aged corner), because signoff judges every listed cell at every corner of one configuration, and the
aged corner will hold cells that the fresh ones do not. asap7_bti names `signoff/fuage_release.toml`
alone. Each configuration writes to `build/signoff/NAME/`, where NAME is its `name` or its file stem.
A report is refused when a `report.json` is missing or belongs to another configuration, when a
Liberty file recorded in its `inputs` is gone or has another sha256 now, when a library of the
scenario was judged by none of the configurations or by more than one, or when a configuration
judged no library of the scenario. Each corner's sections take their figures from the configuration
that judged its library.

It writes `build/SCENARIO/report/CORNER.md` for every corner, with its figures beside it.

| section | corners | reads | figure |
|---|---|---|---|
| derate, the cells left out and the arcs that speed up | aged | `build/SCENARIO/sta/CORNER.derate.tcl`, `CORNER.faster.csv` | |
| fitted against direct | aged, with a fitted cell | `build/SCENARIO/fit/heldout.csv` | `CORNER_heldout.png` |
| signoff's delays and slews against ngspice | all | items of the arcs check in `report.json` with table_ps and ngspice_ps | `CORNER_signoff_arcs.png` |
| fresh against the kit | those that signoff compared with the kit | `models/reference.CORNER.csv` | `CORNER_kit.png` |
| stress duty and threshold shift | aged | `build/SCENARIO/duty/CELL.csv` | |

Each error is ours minus the reference, in ps and in percent of the reference. Where an arcs item
holds more than one ngspice value we take the largest, the slowest side state, and the report counts
such items. The kit comparison shows constraints apart and in ps, because the kit's constraints are
defined otherwise and some are near zero. Its median |error| of delays and slews must equal signoff's
figure `kit_median_error_CORNER_plain_pct`, which confirms that the right file was read.

A missing input is an error, never an empty figure. `heldout.csv` must have exactly the header
`corner,cell,table,vector,slew_ps,load_ff,fitted_ps,direct_ps,error_ps,error_pct` and rows of every
cell that an aged corner fits. An aged corner that fits no cell gets a line that says so in place of
the section. The report takes its errors from fitted_ps and direct_ps. The cells that the derate file
leaves out must be exactly those that the scenario builds at the aged corner and not at its base, and
the report lists them with their reason.

`reports/ci_sample/` holds the report of each CI corner with its figures, written by `fuage report ci`
after `signoff run signoff/fuage.toml` on the build of 2026-12-20 that first held the fresh 125 C
corner and the fitted aged tables.

## The clock gate

ICGx1_ASAP7_75t_R latches ENA or SE while CLK is low and passes CLK to GCLK while the latch holds a 1.
Our writer builds the cell on the kit's cell, so its attributes (among them
`clock_gating_integrated_cell : latch_posedge_precontrol`) and the `when` of every timing arc are the
kit's, and only the tables come from our own runs.

| pin | role |
|---|---|
| CLK | clock |
| ENA | functional enable, latched while CLK is low |
| SE | scan enable, ORed with ENA |
| GCLK | gated clock |

OpenSTA has no gating check of its own for an integrated gate. It takes the setup_rising and
hold_rising tables of ENA (and SE) against CLK as library setup and hold checks in the clock's path
group, and the `clock_gating_integrated_cell` attribute makes it call the endpoint a clock gating-check
end-point. Without the attribute the same checks are reported with the gate as a rising edge-triggered
flip-flop, so that wording is the sign that OpenSTA has recognised the gate.

To see the checks, select the enable pin:

    report_checks -to icg/ENA -path_delay max
    report_checks -to icg/ENA -path_delay min

A plain `report_checks` shows the worst path, which is the SE check when SE comes from a port. OpenSTA
3.1.0 has no `report_clock_gating_check`, and `report_check_types -clock_gating_setup
-clock_gating_hold` finds no paths, because those options only cover gating that OpenSTA infers on
plain logic gates.

`fuage/sta/clock_gating.tcl` times a netlist with a gate `icg` that clocks a flop `flop`. As with
`derate_path.tcl`, the caller sets `library`, `netlist` and `top` in a small script that sources it, and
runs `sta -no_init -no_splash -exit` on that script. It sets a 1000 ps clock on CK, an input delay of
200 ps on EN, SE and D and a 1 fF load on QN, and prints the two ENA reports and
`report_disabled_edges`, each after a line that starts with `fuage:`. `tests/test_clock_gating_sta.py`
runs it on two netlists with the aged sample `liberty/fuage_tt_0p70v_125c_1e8s.lib`, and fails with a
message that names the library if the library holds no ICGx1.

| netlist | ENA | SE | the test expects |
|---|---|---|---|
| `tests/cases/sta/icg_gated.v` | port EN | port SE | a gating setup and a gating hold check on `icg/ENA`, and no Warning or Error from OpenSTA |
| `tests/cases/sta/icg_tied.v` | `1'b1` | `1'b0` | `No paths found.` on `icg/ENA`, and the CLK to GCLK arc disabled by the constant on ENA |

For `icg_gated.v` the max report has this structure (here from a run with the kit's ICGx1 tables, the
numbers left out):

    Startpoint: EN (input port clocked by CK)
    Endpoint: icg (rising clock gating-check end-point clocked by CK)
    Path Group: CK
    Path Type: max
    ...
                    v icg/ENA (ICGx1_ASAP7_75t_R)
                      data arrival time
    ...
                    ^ icg/CLK (ICGx1_ASAP7_75t_R)
                      library setup time
                      data required time
    ...
                      slack (MET)

The min report is the same with `Path Type: min` and `library hold time`, checked at the rising CLK
edge that launches EN.

### Enable tied high

ICGx1 has three CLK to GCLK arc sets. The one without a `when` has a rising and a falling arc, and the
two with a `when` (`!ENA*!SE` and `ENA+(!ENA*SE)`) have only the falling arc. When a constant makes the
`when` of a conditioned set true, OpenSTA disables the unconditioned set of the same pins and uses the
conditioned one in its place. With ENA tied to 1 the rising CLK edge therefore never reaches GCLK, and
a flop clocked on the rising edge of GCLK is left without a clock. `report_checks -to flop/D` prints
`No paths found.`, `check_setup` does not name the flop, and nothing warns. The ENA checks are disabled
as well, so no gating check is left to report. `set_case_analysis 1` on the enable has the same effect.

A clock gate with ENA tied high thus hides every path behind it. The tie can be seen in
`report_disabled_edges`, which for `icg_tied.v` prints

    icg CLK GCLK constant ENA=1 SE=0

among the other arcs that the two ties disable. The test keeps `icg_tied.v` as a case that must show
this line and no gating check, so a change in how OpenSTA or our library handles the tie is noticed.
