* rc step: a delay measured on a node that does not exist
v1 a 0 pwl(0 0 1n 0 1.1n 1.8)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
set numdgt=15
tran 1p 6n 0 10p
meas tran m_delay trig v(a) val=0.9 rise=1 targ v(nokit) val=0.9 rise=1
meas tran m_slew trig v(b) val=0.36 rise=1 targ v(b) val=1.44 rise=1
let rc_slew = m_slew
print rc_slew
.endc
.end
