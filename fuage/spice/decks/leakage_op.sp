* $title
.include "$model_card"
.include "$netlist"
.temp $temp
.option itl1=1000 $options

* the operating point of a storage loop needs the state as a nodeset to converge
VVDD VDD 0 $vdd
VVSS VSS 0 0
$sources
XDUT $ports $cell
$loads
$nodesets

.control
set noaskquit
op
let supply = i(VVDD)
let output = v($pin)
print supply
print output
$prints
.endc
.end
