* rc step: a runaway source that stops every transient at 3 ns
.param cl=1p
v1 a 0 pwl(0 0 1n 0 1.1n 1.8)
r1 a q 1k
c1 q 0 {cl}
b1 x 0 i = time > 3n ? -exp(40 * v(x)) : 0
c2 x 0 1f
r2 x 0 1k
.control
set num_threads=1
set numdgt=15
$body
.endc
.end
