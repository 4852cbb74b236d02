* uvtau $measurement of $cell at $corner, $view view
.include $models
.include $netlist
.temp $temp
.param vdd=$vdd cl=$load
$params

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
$sources
xdut $ports $cell
cload $output 0 {cl}

.control
set num_threads=1
set numdgt=15
$body
.endc
.end
