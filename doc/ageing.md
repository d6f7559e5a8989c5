# Ageing

An aged corner is characterised on a netlist whose every transistor carries its own threshold shift,
except for its delay and slew tables, which come from sensitivities fitted on the fresh corner at the
same temperature (doc/sensitivity.md). This note covers how the shift is found. The parameters behind
it are assumed, uncalibrated, and every file made from them says so.

## Drift law

We state the reaction-diffusion power law of NBTI Induced Performance Degradation in Logic and Memory
Circuits (section II.A, equation 1):

    dVt = f_AC(duty) x K_DC(T) x t^n

with NBTI on every PFET and PBTI on every NFET. `params/bti_assumed.toml` gives, per flavour and
mechanism, K_DC at 125 C, an activation energy for other temperatures, n (1/6) and an f_AC table,
which `fuage/drift.py` interpolates by PCHIP. A table that is not monotone or misses f_AC(0) = 0 or
f_AC(1) = 1 is refused with its file and line. The values were chosen to give about 40 mV on a PFET
and 25 mV on an NFET of rvt under DC stress for 10^8 s at 125 C.

## Duty

A state of a cell is one level on each input and, where the cell is not transparent, the bit it
stores. The duty engine (`fuage/duty.py`) reaches each state in a short transient (write the stored
bit, then set the inputs), reads every device's gate, drain and source at the end, and counts a PFET
as stressed when Vgs is at or below -VDD/2 and an NFET when Vgs is at or above VDD/2. The source is
the lower end of an NFET's channel and the higher end of a PFET's, because the kit often lists a rail
as the drain (M0 of DFFHQNx1 has its drain on VSS). A device's duty is the sum of the probabilities
of the states in which it is stressed.

The kind of cell comes from its Liberty groups:

| cell | kind | inputs | states | how the stored bit is written |
|---|---|---|---|---|
| DFFHQNx1, DFFHQNx3 | `ff`, next_state D | CLK, D | 8 | D, with a clock pulse |
| DHLx1, DLLx1 | `latch`, enable CLK or !CLK | CLK, D | 6 | D, through the open latch |
| SDFHx1 | `ff`, next_state a mux of D and SI on SE | CLK, D, SE, SI | 32 | D with SE low, with a clock pulse |
| ICGx1 | `clock_gating_integrated_cell` latch_posedge_precontrol with a statetable | CLK, ENA, SE | 12 | ENA (or SE) while CLK is low |

Inputs are taken as independent. The clock is high with the clock duty, D and ENA with Sp, SE with
the scan enable probability and SI with the scan data probability. The stored bit is high with the
probability of the function that writes it, summed over the same inputs: Sp for a plain flip-flop or
latch, (1 - SE) Sp + SE SI for SDFHx1, and 1 - (1 - Sp)(1 - SE) for the latch of ICGx1. While a latch
is transparent (DHLx1 with CLK high, DLLx1 and ICGx1 with CLK low) it holds what its inputs write, so
it has one state per input state. For example, DHLx1 at Sp 0.99 and a clock duty of 0.2 has
CLK=1 D=1 Q=1 at 0.198 and CLK=0 D=1 Q=0 at 0.8 x 0.99 x 0.01, and ICGx1 at Sp 0.6 and SE 0.25
stores a 1 with probability 0.7.

A device is listed as part of the storage loop when its stress changes with the stored bit while the
inputs are held. Every state is simulated, including those of probability zero at the scenario's
inputs, so the deck and its cache entry do not depend on the probabilities.

The duty deck reads node levels at the end of each state, so it runs with a current tolerance of
10 pA (`abstol=1e-11`). On the state CLK=0 D=0 SE=0 SI=0 QN=1 of SDFHx1 at 25 C (351 ps, run by hand
on 2026-12-20), ngspice's default of 1 pA took 64,855 Newton iterations and 47 s once the cell had
settled, and 10 pA took 876 iterations and 0.8 s, with every node at the same level. The largest step is also given
to `tran` (1 ps), because with a start time ngspice takes (tstop - tstart)/50 as the largest step,
which was 0.2 ps here.

| scenario input | used for |
|---|---|
| `signal_probability` | D, ENA, and the stored bit through its write function |
| `clock_duty` | CLK |
| `scan_enable_probability` | SE of SDFHx1 and ICGx1 |
| `scan_data_probability` | SI of SDFHx1 |
| `duty_cells` | the cells whose duty and shifts are written; every characterised cell must be among them |

The engine writes `build/SCENARIO/duty/CELL.csv` for every cell of `duty_cells`: a line of input
hashes, the state probabilities, and per device its duty, its storage-loop mark, its shift at each
aged corner and its stress in each state. The netlist stage takes the shifts from that file and
refuses one made from another scenario or params file. The CI scenario characterises DFFHQNx1 only
but writes the duty of all six cells.

At Sp 0.99 and 0.01 the two halves of each storage loop trade their stress, as section IV.A of the
same document describes for the SRAM cell. `reports/duty_DFFHQNx1_sp0p99_sp0p01.md` shows it for
DFFHQNx1.

## Checks

| check | what it compares | limit |
|---|---|---|
| `fuage check vt` | Vt shift read back from device lines of the kit written with 13, 37 and 61 mV | 5% |
| `fuage check aged` | DFFHQNx1 CLK to QN with 50 mV on every device against fresh | slower by more than 10% |
| `fuage check drift` | M13 of DFFHQNx1 at its duty in the CI duty file: the shift from `fuage/drift.py` at the aged corner and at 25 C, the duty file's shift and the aged netlist's DELVTRAND, against the law evaluated by the check's own reader | 1% |
| `fuage check duty` | named devices of all six cells against hand sums in `tests/cases/duty_expected.toml` | 1e-9 |

The hand sums are taken at Sp 0.99 with a clock duty of 0.2, so that Sp read as 1 - Sp and clock
duty read as 1 - clock duty both fail, and at Sp 0.5 with a clock duty of 0.5, both with SE low. For
ICGx1 and SDFHx1 a third case sets SE high 0.25 of the time (and SI high 0.2 for SDFHx1), which
fails an engine that gives the stored bit Sp alone or swaps SE and SI. The planted fault
`sdfh_sp_swap` gives SDFHx1's stored bit 1 - q, and the check names its slave devices.
