babad closed-loop bandwidth

* the three schematic blocks, for the configuration that lists the drawn ota
* alone; where the blocks are listed, the sign-off command drops these copies
.include "$ROOT/build/xschem/babad_bias.spice"
.include "$ROOT/build/xschem/babad_cmfb.spice"
.include "$ROOT/build/xschem/babad_fb.spice"
.include "$ROOT/spice/babad.spice"

vsup vdd 0 {vdd}
vcm vocm 0 0.6
vpd pd 0 0
vsp sp 0 dc 0.75 ac 0.5
vsn sn 0 dc 0.75 ac -0.5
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
save inp inn outp outn
ac dec 40 1k 1g
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
wrdata ac.txt vod vid
.endc
.end
