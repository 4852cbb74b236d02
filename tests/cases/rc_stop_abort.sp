* rc step: the sources of an extracted hdll dfrtp_4 setup step, which ngspice 45 aborts at its stop of 2.70078 ns
vclk clk 0 pwl(0 0 2.125e-10 0 2.25e-10 1.8 5.25e-10 1.8 5.375e-10 0 1.67578e-09 0 1.68828e-09 1.8)
vd d 0 pwl(0 0 1e-10 0 1.125e-10 1.8 1.51396e-09 1.8 1.60303e-09 0)
rd d q 1k
rc clk q 1k
cq q 0 0.5f
.control
set num_threads=1
set numdgt=15
$body
.endc
.end
