* $title
.include $models
.include $netlist
.temp 25
.param vdd=1.8 cl=$load
.param tclk=$clock off=$offset ramp=$ramp

* The measured pulse first crosses its threshold at tclk and crosses back off later. A pulse
* narrower than its full swing turns below the rail with both ramps at the table's slope,
* and a top of 1 fs keeps the corner times increasing.
.param swing={min(1, (off/ramp + $shares)/2)}
.param flat={max(off - (2*swing - $shares)*ramp, 1e-15)}
.param first={tclk - $rise_share*ramp}

vvpwr vpwr 0 {vdd}
vclk clk 0 pwl($clock_points {first} 0 {first + swing*ramp} {swing*vdd}
+ {first + swing*ramp + flat} {swing*vdd} {first + 2*swing*ramp + flat} 0)
vd d 0 pwl($data_points)
$idle
$instance
cload q 0 {cl}

.control
set num_threads=1
set numdgt=12
$runs
.endc
.end
