* $title
.include $models
.include $netlist
.temp 25
.param vdd=1.8 cl=$load
.param tclk=$clock off=$offset

* A clock cycle stores the opposite value first. The inputs then take their levels for the
* measured clock edge, and the constrained pin rises off after it.
vvpwr vpwr 0 {vdd}
vclk clk 0 pwl($clock_points {tclk-$clock_lead} 0 {tclk-$clock_lead+$clock_ramp} {vdd})
v$node $node 0 pwl($pin_points
+ {tclk+off-$pin_lead} 0 {tclk+off-$pin_lead+$pin_ramp} {vdd})
$steady
$instance
cload q 0 {cl}

.control
set num_threads=1
set numdgt=12
$runs
.endc
.end
