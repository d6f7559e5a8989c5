* $title
.include "$model_card"
.temp $temp

* The default abstol (1 pA) stays, so currents of tens of pA can be a few percent off. A tighter
* abstol=1e-14 stalled a pmos_rvt sweep for over ten minutes in gmin and source stepping.

* ngspice steps a nested dc sweep evenly, so the drain follows a piecewise-linear map of an
* index source and one sweep covers the uneven |Vds| grid
VX index 0 0
BD drive 0 V = pwl(v(index), $drain_map)
VD drain drive 0
VG gate 0 0
VS source 0 0
VB bulk 0 0
$device

.control
set noaskquit
dc VG 0 $end $step VX 0 $last 1
let drain_current = abs(i(VD))
let drain_voltage = abs(v(drain))
write $raw_file drain_current drain_voltage
.endc
.end
