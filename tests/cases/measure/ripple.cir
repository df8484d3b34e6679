Control voltage with a reference ripple for the tsmeasure tool test
* Writes ripple.txt: run "ngspice -b ripple.cir" in this folder.
* 0.55 V with 300 uV at 200 MHz and 50 uV at 400 MHz, rising 1 mV/us
vripple a 0 sin(0.55 300u 200e6 0 0 30)
vsecond b a sin(0 50u 400e6 0 0 60)
vdrift vctrl b pwl(0 0 30n 30u)
r1 vctrl 0 1k
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 30n 0 20p
wrdata ripple.txt v(vctrl)
.endc
.end
