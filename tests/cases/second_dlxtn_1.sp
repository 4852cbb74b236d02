* second simulation of $measurement of $cell by a scan of the constrained edge
.include $models
.include $netlist
.temp 25
.param vdd=1.8 cl=$load
.param off=0 tclk=$clock

* D takes before by an edge, the latch opens half a nanosecond later, then closes with D's
* edge at off; D set by the operating point leaves the latch in a state that moves hold by 2 ps
vvpwr vpwr 0 {vdd}
vgate_n gate_n 0 pwl(0 {vdd} 0.6n {vdd} {6e-10+$clock_ramp} 0
+ {tclk-$clock_lead} 0 {tclk-$clock_lead+$clock_ramp} {vdd})
vd d 0 pwl(0 0 0.1n 0 {1e-10+$data_ramp} {$before*vdd} {tclk${toward}off-$data_lead} {$before*vdd}
+ {tclk${toward}off-$data_lead+$data_ramp} {$after*vdd})
xdut d gate_n 0 0 vpwr vpwr q $cell
cload q 0 {cl}

.control
$control
.endc
.end
