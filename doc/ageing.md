# Ageing

An aged corner is characterised like a fresh one, on a netlist whose every transistor carries its
own threshold shift. This note covers how that shift is found. The parameters behind it are assumed,
uncalibrated, and every file made from them says so.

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

A state of a flip-flop is its clock level, its data level and the stored bit. The duty engine
(`fuage/duty.py`) reaches each of the eight states in a short transient (write the stored bit with a
clock pulse, then set the inputs), reads every device's gate, drain and source at the end, and counts
a PFET as stressed when Vgs is at or below -VDD/2 and an NFET when Vgs is at or above VDD/2. The
source is the lower end of an NFET's channel and the higher end of a PFET's, because the kit often
lists a rail as the drain (M0 of DFFHQNx1 has its drain on VSS).

States are weighted with the inputs independent: the clock is high with the clock duty, D is high
with Sp, and the stored bit, which is the D captured at the last edge, is high with Sp too. A device's
duty is the sum of the weights of the states in which it is stressed. A device is listed as part of
the storage loop when its stress changes with the stored bit while the inputs are held.

A latch (DHLx1, transparent while CLK is high, and DLLx1, transparent while CLK is low) has six
states. While it is transparent the stored bit is D itself, so there is one state per clock and data
level, weighted by the clock and D probabilities alone. While it is opaque the state also carries the
stored bit, which is high with Sp as in the flip-flop. Each state is reached by opening the latch on
the D that gives the stored bit, closing it and then setting the inputs. The engine takes the kind
and the transparent level from the cell's Liberty `latch` group (`enable` is `CLK` or `!CLK`), and a
requested transparent state whose output does not follow D is refused. For example, DHLx1 at Sp 0.99
and a clock duty of 0.2 has CLK=1 D=1 Q=1 at 0.198 and CLK=0 D=1 Q=0 at 0.8 x 0.99 x 0.01. Note that
the scenario flow (`fuage duty`) still reads every cell as a flip-flop, so the latches are only
covered by `fuage check duty` for now.

| scenario input | used for |
|---|---|
| `signal_probability` | D and the stored bit |
| `clock_duty` | CLK |
| `scan_enable_probability`, `scan_data_probability` | recorded; no cell with scan is built yet |

The engine writes `build/SCENARIO/duty/CELL.csv`: a line of input hashes, the state probabilities,
and per device its duty, its storage-loop mark, its shift at each aged corner and its stress in each
state. The netlist stage takes the shifts from that file and refuses one made from another scenario
or params file.

At Sp 0.99 and 0.01 the two halves of each storage loop trade their stress, as section IV.A of the
same document describes for the SRAM cell. `reports/duty_DFFHQNx1_sp0p99_sp0p01.md` shows it for
DFFHQNx1.

## Checks

| check | what it compares | limit |
|---|---|---|
| `fuage check vt` | Vt shift read back from device lines of the kit written with 13, 37 and 61 mV | 5% |
| `fuage check aged` | DFFHQNx1 CLK to QN with 50 mV on every device against fresh | slower by more than 10% |
| `fuage check drift` | M13's shift from `fuage/drift.py` against the law evaluated by the check's own reader | 1% |
| `fuage check duty` | named devices of DFFHQNx1, DFFHQNx3, DHLx1 and DLLx1 against hand sums in `tests/cases/duty_expected.toml` | 1e-9 |

The hand sums are taken at Sp 0.99 with a clock duty of 0.2, so that Sp read as 1 - Sp and clock
duty read as 1 - clock duty both fail, and at Sp 0.5 with a clock duty of 0.5.
