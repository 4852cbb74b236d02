* second simulation of $measurement of $cell by a scan of the constrained edge
.include $models
.include $netlist
.temp 25
.param vdd=1.8 cl=$load
.param off=0 tclk=$clock

* D takes start, one clock pulse stores it, D goes to before and meets the clock at off;
* the starting edges lie half a nanosecond apart so that every node settles
vvpwr vpwr 0 {vdd}
vclk clk 0 pwl(0 0 0.6n 0 {6e-10+$clock_ramp} {vdd} 0.9n {vdd} {9e-10+$clock_ramp} 0
+ {tclk-$clock_lead} 0 {tclk-$clock_lead+$clock_ramp} {vdd})
vd d 0 pwl(0 0 0.1n 0 {1e-10+$data_ramp} {$start*vdd}
+ 1.3n {$start*vdd} {1.3e-9+$data_ramp} {$before*vdd}
+ {tclk${toward}off-$data_lead} {$before*vdd} {tclk${toward}off-$data_lead+$data_ramp} {$after*vdd})
xdut clk d 0 0 vpwr vpwr q $cell
cload q 0 {cl}

.control
$control
.endc
.end
