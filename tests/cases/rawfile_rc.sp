rawfile test case
* Writes rc_binary.raw and rc_ascii.raw, each a transient and an AC plot of one RC.
* tests/test_rawfile.py runs it in a scratch folder.
.option num_threads=1

* Step an RC of 1 ns through a 100 ps edge
v1 in 0 pulse(0 1 1n 100p 100p 1.5n 8n) ac 1
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
tran 0.25n 4n
ac dec 4 1e6 1e10

* Write both plots in binary
set filetype=binary
setplot tran1
write rc_binary.raw v(in) v(out) i(v1)
set appendwrite
setplot ac1
write rc_binary.raw v(in) v(out)
unset appendwrite

* Write both plots in ascii
set filetype=ascii
setplot tran1
write rc_ascii.raw v(in) v(out) i(v1)
set appendwrite
setplot ac1
write rc_ascii.raw v(in) v(out)
.endc
.end
