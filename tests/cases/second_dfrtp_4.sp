* second simulation of $measurement of $cell by a scan of the constrained edge
.include $models
.include $netlist
.temp 25
.param vdd=1.8 cl=$load
.param off=0 tclk=$clock

* D rises, RESET_B clears Q half a nanosecond later, then its release meets the clock at
* off; a reset that follows D sooner leaves a node unsettled and moves removal by picoseconds
vvpwr vpwr 0 {vdd}
vclk clk 0 pwl(0 0 {tclk-$clock_lead} 0 {tclk-$clock_lead+$clock_ramp} {vdd})
vd d 0 pwl(0 0 0.1n 0 {1e-10+$data_ramp} {vdd})
vreset_b reset_b 0 pwl(0 {vdd} 0.6n {vdd} {6e-10+$data_ramp} 0
+ {tclk${toward}off-$data_lead} 0 {tclk${toward}off-$data_lead+$data_ramp} {vdd})
xdut clk d reset_b 0 0 vpwr vpwr q $cell
cload q 0 {cl}

.control
$control
.endc
.end
