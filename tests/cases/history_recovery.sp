* $title
.include $models
.include $netlist
.temp 25
.param vdd=1.8 cl=$load
.param tclk=$clock off=$offset

* D takes the value that the clock stores and the asynchronous pin is asserted. Any clock
* edges of the history come while the pin is held, and it is released off ahead of the
* measured clock edge.
vvpwr vpwr 0 {vdd}
vd d 0 pwl($data_points)
vclk clk 0 pwl($clock_points {tclk-$clock_lead} 0 {tclk-$clock_lead+$clock_ramp} {vdd})
v$node $node 0 pwl($pin_points
+ {tclk-off-$pin_lead} 0 {tclk-off-$pin_lead+$pin_ramp} {vdd})
$instance
cload q 0 {cl}

.control
set num_threads=1
set numdgt=12
$runs
.endc
.end
