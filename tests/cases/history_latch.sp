* $title
.include $models
.include $netlist
.temp 25
.param vdd=1.8 cl=$load
.param tclk=$clock off=$offset

* GATE_N low opens the latch. After the openings and closings of the history, all on D low,
* D rises off ahead of the measured closing.
vvpwr vpwr 0 {vdd}
vgate_n gate_n 0 pwl($gate_points {tclk-$gate_lead} 0 {tclk-$gate_lead+$gate_ramp} {vdd})
vd d 0 pwl(0 0 {tclk-off-$data_lead} 0 {tclk-off-$data_lead+$data_ramp} {vdd})
$instance
cload q 0 {cl}

.control
set num_threads=1
set numdgt=12
$runs
.endc
.end
