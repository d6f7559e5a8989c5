* $title
.include "$model_card"
.temp $temp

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
