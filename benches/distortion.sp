babad harmonic distortion of a full-scale sine at 1 MHz and 5 MHz

* no mismatch is drawn, so the second harmonic is a floor of the simulation
* and not a figure of silicon. The 50 ohm sources are scaled by 2050/2000, as
* in the step bench, so that the pins see about 0.25 V peak differential
.include "$ROOT/spice/babad.spice"

* tolerance scales reltol and the maximum step together, settle is the time
* run before the periods that are read
.param tolerance = 1
.param settle = 0.5u
.csparam tolerance = {tolerance}
.csparam settle = {settle}

vsup vdd 0 {vdd}
vcm vocm 0 0.6
vpd pd 0 0
vsp sp 0 dc 0.75 sin(0.75 0.128125 1meg)
vsn sn 0 dc 0.75 sin(0.75 -0.128125 1meg)
rsp sp inp 50
rsn sn inn 50
* gain two
vsel1 sel1 0 0
vsel2 sel2 0 {vdd_digital}
vsel4 sel4 0 0
xdut vdd 0 inp inn outp outn vocm pd sel1 sel2 sel4 babad
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn

* the configuration's reltol of 1e-4 leaves errors near -80 dBc, so the bench
* sets its own, and a maximum step of a 2000th of the period
let accuracy = 1e-5 * tolerance
option reltol = $&accuracy

* 1 MHz, one period read
let step = 1u / 2000 * tolerance
let stop = settle + 1u
tran $&step $&stop 0 $&step
let vod = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata sine_1mhz.txt vod vcm

* 5 MHz, two periods read
alter @vsp[sin] = [ 0.75 0.128125 5meg ]
alter @vsn[sin] = [ 0.75 -0.128125 5meg ]
let step = 200n / 2000 * tolerance
let stop = settle + 400n
tran $&step $&stop 0 $&step
let vod = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata sine_5mhz.txt vod vcm
.endc
.end
