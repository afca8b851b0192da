babad_amp release from power-down in an ideal gain-of-two loop

* the enable is six equal lags of 5 ns (30 ns in all) and a lag of 10 ns; pd falls through vdd/2 at 20.05 ns
.model amp babad_amp a0=1e4 fp1=10k fp2=100g fz=1e15 slew_rate=20e6 wake_delay=30n wake_lag=10n

vsup vdd 0 1.2
vcm vocm 0 0.6
vpd pd 0 dc 0 pwl(0 1.2 20n 1.2 20.1n 0)
vsp inp 0 0.875
vsn inn 0 0.625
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
alter vpd dc = 1.2
tran 0.05n 300n 0 0.05n
let vod = v(outp) - v(outn)
let enable = v(namp#enable)
let delayed = v(namp#delay6)
wrdata wake.txt vod enable delayed pd
.endc
.end
