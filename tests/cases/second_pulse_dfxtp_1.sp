* second simulation of $measurement of $cell by a scan of the pulse width
.include $models
.include $netlist
.temp 25
.param vdd=1.8 cl=$load
.param off=2n tclk=$clock ramp=$ramp

* the pulse's first 50 percent crossing is at tclk and its second off later; a pulse shorter
* than its ramp turns at swing of the supply, both ramps keeping their slope
.param swing={min(1, (off/ramp + 1)/2)}
.param flat={max(off - (2*swing - 1)*ramp, 1e-15)}
.param first={tclk - ramp/2}

vvpwr vpwr 0 {vdd}
vclk clk 0 pwl($clock_start {first} {$base*vdd}
+ {first + swing*ramp} {$apex*vdd}
+ {first + swing*ramp + flat} {$apex*vdd}
+ {first + 2*swing*ramp + flat} {$base*vdd})
vd d 0 pwl($data)
xdut clk d 0 0 vpwr vpwr q $cell
cload q 0 {cl}

.control
$control
.endc
.end
