* $title
.include "$model_card"
.temp $temp

* Newton stops at 1 pA by default, which left currents of tens of pA up to 2% apart between a
* sweep and a fresh operating point
.option abstol=1e-14

VD drain 0 0
VG gate 0 0
VS source 0 0
VB bulk 0 0
$device

.control
set noaskquit
$operating_points
.endc
.end
