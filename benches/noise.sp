babad input-referred noise at 1 MHz

* the source resistors are noiseless and the noise is referred to the pins
.include "$ROOT/spice/babad.spice"

vsup vdd 0 {vdd}
vcm vocm 0 0.6
vpd pd 0 0
vsp sp 0 dc 0.75 ac 0.5
vsn sn 0 dc 0.75 ac -0.5
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0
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

ac lin 1 1meg 1meg
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
wrdata gain.txt vod vid

noise v(outp,outn) vsp lin 1 1meg 1meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
