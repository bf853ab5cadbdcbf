rc wrdata format
v1 in 0 pulse(0 1 1u 1n 1n 5u 10u)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5u 4u
wrdata rc_ngspice.txt v(in) v(out) i(v1)
.endc
.end
