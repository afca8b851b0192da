babad common-mode loop gain by double injection at the ota outputs

* the common mode returns to the ota through the cmfb and through the feedback
* network, so the loop is opened where both paths start, at the ota outputs,
* with the same injection on both sides and every load kept
.include "$ROOT/spice/babad.spice"

* source common mode 0.75 V; 0.7125 and 0.78 V put the ota input where gains
* one and four will
.param source_cm = 0.75

vsup vdd 0 {vdd}
vcm vocm 0 0.6
vpd pd 0 0
vsp sp 0 dc {source_cm}
vsn sn 0 dc {source_cm}
rsp sp inp 50
rsn sn inn 50
xbias vdd 0 pd pdr pdb vbn vbp babad_bias
xota vdd 0 vxp vxn otap otan vbn vbp vcmfb pdr pdb babad_ota
xcmfb vdd 0 outp outn vocm vbn vcmfb pdr pdb babad_cmfb
* gain two
vsel1 sel1 0 0
vsel2 sel2 0 {vdd_digital}
vsel4 sel4 0 0
xfb vdd 0 vxp vxn outp outn inp inn sel1 sel2 sel4 babad_fb
cloadp outp 0 1p
cloadn outn 0 1p

* injection, common mode
vinjp outp otap dc 0 ac 0.5
vinjn outn otan dc 0 ac 0.5
iinjp 0 otap dc 0 ac 0
iinjn 0 otan dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save otap otan outp outn vinjp#branch vinjn#branch

ac dec 40 10 2g
let va = (v(otap) + v(otan)) / 2
let vb = (v(outp) + v(outn)) / 2
wrdata cm_v.txt va vb

alter vinjp ac = 0
alter vinjn ac = 0
alter iinjp ac = 0.5
alter iinjn ac = 0.5
ac dec 40 10 2g
let ib = -(vinjp#branch + vinjn#branch)
let ia = 1 - ib
wrdata cm_i.txt ia ib
.endc
.end
