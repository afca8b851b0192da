babad_amp in an ideal gain-of-two loop

* a0 = 1e4 and fp1 = 10 kHz give 100 MHz gbw; with beta = 1/3 the loop closes at
* fp1 (1 + a0 beta) = 33.34 MHz. The second pole and the zero are put far out
.model amp babad_amp a0=1e4 fp1=10k fp2=100g fz=1e15 slew_rate=20e6 wake_delay=30n wake_lag=10n

vsup vdd 0 1.2
vcm vocm 0 0.6
vpd pd 0 0
vsp inp 0 dc 0.75 ac 0.5 pwl(0 0.625 10n 0.625 10.1n 0.875)
vsn inn 0 dc 0.75 ac -0.5 pwl(0 0.875 10n 0.875 10.1n 0.625)
rinp inp vxp 2k
rinn inn vxn 2k
rfp vxp outn 4k
rfn vxn outp 4k
namp vdd 0 vxp vxn outp outn vocm pd amp

.control
pre_osdi $OSDI
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1g
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
wrdata ac.txt vod vid

alter vsp dc = 0.625
alter vsn dc = 0.875
tran 0.05n 150n 0 0.05n
let vod = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata tran.txt vod vcm

* power-down: the outputs float and follow the opposite inputs
alter vpd dc = 1.2
op
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
wrdata down.txt vod vid
.endc
.end
