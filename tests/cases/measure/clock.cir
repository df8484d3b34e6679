6 GHz differential clock for the tsmeasure tool test
* Writes clock.txt: run "ngspice -b clock.cir" in this folder.
voutp outp 0 sin(0.9 0.25 6e9 0 0 45)
voutn outn 0 sin(0.9 -0.25 6e9 0 0 45)
vhalf half 0 0
rp outp 0 1k
rn outn 0 1k
rh half 0 1k
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 3.333p 1n 0 3.333p
wrdata clock.txt v(outp) v(outn) v(half)
.endc
.end
