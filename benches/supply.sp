babad supply current, active and in power-down

* power-down is held twice: with pd at vdd, then with pd at 1.08 V as from a
* digital supply below vdd. The power-down figure adds to the vdd current what
* every other source delivers into the macro. Current that leaves through a
* signal pin came from vdd and is counted there once
.include "$ROOT/spice/babad.spice"

.param pdlow = {min(vdd, 1.08)}
vsup vdd 0 {vdd}
vcm vocm 0 0.6
vpd pd 0 pwl(0 0 1u 0 1.005u {vdd} 2.5u {vdd} 2.505u {pdlow})
vsp sp 0 0.75
vsn sn 0 0.75
rsp sp inp 50
rsn sn inn 50
xdut vdd 0 inp inn outp outn vocm pd babad
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save pd vsup#branch vcm#branch vpd#branch vsp#branch vsn#branch

tran 1n 4u
let ivdd = -vsup#branch
let ivocm = -vcm#branch
let ipd = -vpd#branch
let iinp = -vsp#branch
let iinn = -vsn#branch
wrdata supply.txt ivdd ivocm ipd iinp iinn pd
.endc
.end
