# Device tables

Before anyone reads a cell, a reliability engineer wants to see the devices themselves: how much
current a fin carries and where its threshold sits, fresh and aged. `fuage devices` writes that as
CSV for every flavour (lvt, rvt, slvt, sram), both polarities and 1 to 4 fins, at each corner of a
scenario. The same code serves the vt and kdc checks, and `fuage check device` plays the tables
back against ngspice.

## Sweeps

Each device is a bare BSIM-CMG instance with L = 20 nm, the length the kit draws, and its `nfin`.
Source and bulk sit at ground, and a PMOS gets negative gate and drain voltages, so every table
holds magnitudes (|Vgs|, |Vds|, |Id|) whatever the polarity. A threshold shift is written as
`DELVTRAND = -dVt`, the same sign rule as the netlist writer (`fuage.netlist.bare_device`).

The Id table is one nested DC sweep. ngspice only steps a nested sweep evenly, and we want a drain
grid that is fine near zero, so the drain is driven by a B source that maps an index source through
a piecewise-linear table, and the deck sweeps the gate inside the index. The deck writes the drain
current and drain voltage of every point to a raw file in its run folder, which the runner reads
with spicelib, and the reader refuses a table whose drain sat off its grid by more than 1 µV at any
point. A table counts as one capture in the runner and costs about 0.2 s of CPU. Printing its 5,000
values one `print` at a time, as the deck first did, took 1.1 s more and rounded them to 7 digits.

| axis | points |
|---|---|
| \|Vgs\| | 0 to VDD in 5 mV steps (141 points at 0.7 V) |
| \|Vds\| | 0, 1 to 6 mV in 1 mV steps, 8, 10, 12, 15, 18, 22, 26, 30, 35, 40, 50, 60, 70, 80, 100, 120, 140, 170, 200 mV, then every 50 mV, and VDD as the last point |

The drain current bends over a few thermal voltages above Vds = 0, which is why the drain grid is
fine there. We chose it against a dense sweep (`dc VG 0 0.77 0.001 VD 0 0.77 0.001` on nmos_lvt and
pmos_lvt at 7nm_FF and 0 C, run outside fuage on 2026-12-20). Linear interpolation between these
points missed it by 0.49% at most wherever |Id| was above 100 pA (nmos_lvt at 0.564 V and 0.224 V).

The constant-current Vt is the |Vgs| at which |Id| reaches 100 nA per fin, found by
`meas dc ... when` on a 1 mV gate sweep at |Vds| = 0.05 V and at VDD. A sweep that never crosses
the target stops with the device, the target and the current range it did reach. For this model
the drain current scales with nfin, so Vt came out the same for 1 to 4 fins to 0.1 µV.

## Files

`fuage devices scenarios/NAME.toml` writes under `build/NAME/device/CORNER/`, and
`--shift-mv 30` writes the same set with a 30 mV ageing shift on every device under
`build/NAME/device/CORNER/shift_30mV/`.

| file | content |
|---|---|
| `id_MODEL_nfinN.csv` | \|Id\| in A, rows \|Vgs\| in V, columns \|Vds\| in V |
| `vt.csv` | Vt in V per model and fin count, at \|Vds\| = 0.05 V and at VDD |

Every file starts with one `#` line that names the device, the shift, the model card, the
temperature, the corner and the sweep, for example

    # fuage device table, pmos_rvt L=2e-08 nfin=3 DELVTRAND=0 (threshold shift 0 mV), model card 7nm_TT (...), 25 C, corner tt_0p70v_25c; rows |Vgs| 0 to 0.7 V in 5 mV steps, columns |Vds| at 36 points from 0 to 0.7 V, values |Id| in A

The two CI corners take about 15 s on two cores (192 captures, run on 2026-12-20).

## Reading a table

`fuage.lut.read_table` reads a table back and `current(vgs, vds)` interpolates it:

    from fuage.lut import read_table
    table = read_table("build/ci/device/tt_0p70v_25c/id_nmos_rvt_nfin2.csv")
    table.current(0.3125, 0.045)    # |Id| in A

The reader interpolates log|Id| in Vgs, because the subthreshold current is exponential and a
straight line between two points would overshoot, and Id linearly in Vds. Where one of the two
currents is zero (at Vgs = Vds = 0) it falls back to a straight line. A query outside the table
fails rather than extrapolating, and so does a file with a missing header, a short row, a value
that is not a number or a negative current.

## Checks

`fuage check device` makes the tables of every flavour and polarity with 2 fins at 7nm_TT, 25 C
and 0.7 V, and compares four points of each with an operating point that ngspice solves from
scratch. Every point lies halfway between grid lines in both axes.

| \|Vgs\| (V) | \|Vds\| (V) | why |
|---|---|---|
| 0.0525 (slvt), 0.1125 (lvt), 0.1725 (rvt), 0.2525 (sram) | 0.0135 | subthreshold, 40 to 90 mV below Vt, in the fine drain grid |
| 0.3125 | 0.045 | near threshold, where Id still bends in Vds |
| 0.4875 | 0.185 | strong inversion near saturation |
| 0.6975 | 0.675 | last interval of both axes |

A table value must be within 1% of the direct run (`[device] max_error_pct`). On 2026-12-20
`fuage check device` passed all 32 points, with the worst at 0.488% (nmos_rvt at 0.3125 V and
0.045 V), using 40 captures and about 3 s of CPU. The table always came out slightly low, because
both interpolations cut the chord below a curve that is concave there. Every figure of the check is
the same as when the tables were printed, except one table value that moved by one unit in the
sixth printed digit (nmos_slvt at 0.3125 V, 7.18906e-06 A before and 7.18905e-06 A after), because
the raw file holds the currents to full double precision.

`fuage check kdc` shows that the drift law can be recovered from our own simulated data. For
13 stress times from 10^2 to 10^8 s (two a decade) it takes the shift that `fuage.drift` gives for
the rvt PFET under DC stress at the reference temperature (125 C), once with n = 1/6 and once with
n = 1/4, writes it on M1 of INVx1_ASAP7_75t_R through the netlist writer, and reads it back as the
change of Vt at |Vds| = 0.05 V. lmfit's `PowerLawModel` then fits K_DC and n, weighted by 1/dVt so
that every decade counts the same. Both must come back within 2% (`[kdc] max_error_pct`), and a fit
that does not converge or gives no standard error (exactly 0 counts as none) fails. So does a
series in which any extracted shift lowered |Vt|, which is reported before any fit is tried.

| n used | K_DC used (V/s^n) | K_DC fitted | n fitted |
|---|---|---|---|
| 1/6 | 1.8600e-3 | 1.8602e-3 (+0.011%) | 0.16666 (-0.004%) |
| 1/4 | 1.8600e-3 | 1.8602e-3 (+0.011%) | 0.24999 (-0.003%) |

These come from `fuage check kdc` on 2026-12-20 (28 captures, 9 s of CPU). The shift at 10^8 s is
40.1 mV with n = 1/6 and 186 mV with n = 1/4. Four of the n = 1/4 shifts equal n = 1/6 shifts at
other times (for example 10^2 s against 10^3 s) and the fresh run is shared, so five of the 28
decks come from the runner's cache.

## Limits

ngspice solves a drain current to its default abstol of 1 pA, so values below about 100 pA can
be a few percent off. At 57 pA on nmos_sram the table and a fresh operating point differed by
1.6%. A tighter abstol would help, but at 1e-14 one pmos_rvt table stalled for over ten minutes
in gmin and source stepping, so we left the default. The playback check keeps to currents of a
few nA and above.

The device check covers one corner and one fin count. The other cards and temperatures share the
same deck and reader, and their Vt is reported in `reports/devices.md`. An aged table carries one
shift on the device it describes. The per-device shifts of a cell come from its duty and belong to
the netlist stage.
