babad input offset before trim

.include "$ROOT/spice/babad.spice"

vsup vdd 0 {vdd}
vcm vocm 0 0.6
vpd pd 0 0
vsp sp 0 0.75
vsn sn 0 0.75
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
tran 0.5n 300n
let vod = v(outp) - v(outn)
wrdata tran.txt vod
.endc
.end
