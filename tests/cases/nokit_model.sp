* rc step: a transistor whose model does not exist
v1 a 0 pwl(0 0 1n 0 1.1n 1.8)
r1 a b 1k
c1 b 0 1p
xm1 b a 0 0 nokit_nfet w=1 l=0.15
.control
set num_threads=1
set numdgt=15
tran 1p 6n 0 10p
meas tran m_delay trig v(a) val=0.9 rise=1 targ v(b) val=0.9 rise=1
let rc_delay = m_delay
print rc_delay
.endc
.end
