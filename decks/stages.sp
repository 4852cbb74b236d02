* uvtau $measurement of the $pair pair of $cell at $corner, $view view
.include $models
.include $netlist
.temp $temp
.param vdd=$vdd cl=$load
* gear, because the trapezoidal rule leaves a forced node's current ringing for tens of
* nanoseconds after a step
.options reltol=$reltol vntol=$vntol abstol=$abstol method=gear

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
$sources
xdut $ports $cell
cload $output 0 {cl}

* Both nodes of the pair are forced. vfa and vfb hold the point, and in a charge transient
* esa or esb adds its share of the unit ramp. An element on xdut.<node> joins the cell's own node,
* with the same currents to 15 digits as a copy of the cell that has the node as a port.
vfa xdut.$node_a node_a dc 0 ac 0
esa node_a 0 ramp 0 0
vfb xdut.$node_b node_b dc 0 ac 0
esb node_b 0 ramp 0 0
vramp ramp 0 pwl(0 0 $ramp_start 0 $ramp_end 1)

* Charge meters. Each capacitor takes the charge that a forcing source supplies, less the
* conductive current that ima and gma (imb and gmb) are altered to, and is integrated by the
* transient's own method, so that its charge is exact however coarse the time steps are.
fma meter_a 0 vfa 1
ima 0 meter_a dc 0
gma 0 meter_a ramp 0 0
cma meter_a 0 $meter
rma meter_a 0 $meter_leak
fmb meter_b 0 vfb 1
imb 0 meter_b dc 0
gmb 0 meter_b ramp 0 0
cmb meter_b 0 $meter
rmb meter_b 0 $meter_leak

* a copy with node A alone forced, so that its node B rests on the transfer curve of the stage
* that drives it
xfree $free_ports $cell
cfree $free_output 0 {cl}
vfree xfree.$node_a 0 0

.control
set num_threads=1
set numdgt=15
$control
.endc
.end
