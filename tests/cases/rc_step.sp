RC step for the raw-file reader test, tau = 1 ns
v1 in 0 pulse(0 1 1n 1p 1p 100n 200n)
r1 in out 1k
c1 out 0 1p
.tran 5p 8n
.control
set num_threads=1
run
write rc_step.raw v(in) v(out)
set filetype=ascii
write rc_step_ascii.raw v(in) v(out)
.endc
.end
