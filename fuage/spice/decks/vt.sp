* $title
.include "$model_card"
.temp $temp

* source and bulk sit at ground, so a PMOS gets a negative drain and gate
VD drain 0 $vds
VG gate 0 0
VS source 0 0
VB bulk 0 0
$device

.control
set noaskquit
dc VG 0 $end $step
let drain_current = abs(i(VD))
let gate = abs(v(gate))
let first = drain_current[0]
let last = drain_current[length(drain_current) - 1]
print first
print last
* a meas without a crossing prints "failed!", which the runner takes for a broken run,
* so we only measure when the sweep spans the target and let Python report the miss
if first < $target and last > $target
  meas dc vt find gate when drain_current=$target
end
.endc
.end
