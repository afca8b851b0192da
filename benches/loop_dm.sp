babad differential loop gain by double injection at the feedback nodes

* the top level is drawn out here so that the loop can be opened between the
* feedback network and the ota inputs with every load kept on both sides
.include "$ROOT/spice/babad.spice"

* source common mode 0.75 V; 0.7125 and 0.78 V put the ota input where gains
* one and four will
.param source_cm = 0.75
.csparam source_cm = {source_cm}

vsup vdd 0 {vdd}
vcm vocm 0 0.6
vpd pd 0 0
vsp sp 0 dc {source_cm}
vsn sn 0 dc {source_cm}
rsp sp inp 50
rsn sn inn 50
xbias vdd 0 pd pdr pdb vbn vbp babad_bias
xota vdd 0 vip vin outp outn vbn vbp vcmfb pdr pdb babad_ota
xcmfb vdd 0 outp outn vocm vbn vcmfb pdr pdb babad_cmfb
* gain two
vsel1 sel1 0 0
vsel2 sel2 0 {vdd_digital}
vsel4 sel4 0 0
xfb vdd 0 vxp vxn outp outn inp inn sel1 sel2 sel4 babad_fb
cloadp outp 0 1p
cloadn outn 0 1p

* injection, differential
vinjp vip vxp dc 0 ac 0.5
vinjn vin vxn dc 0 ac -0.5
iinjp 0 vxp dc 0 ac 0
iinjn 0 vxn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vip vin vxp vxn outp outn vinjp#branch vinjn#branch

* zero input, then full scale (+0.25 V at the pins)
let level = 0
foreach name zero full
  let side = 0.128125 * level
  let high = source_cm + side
  let low = source_cm - side
  alter vsp dc = $&high
  alter vsn dc = $&low
  alter vinjp ac = 0.5
  alter vinjn ac = -0.5
  alter iinjp ac = 0
  alter iinjn ac = 0
  ac dec 40 10 2g
  let va = v(vxp) - v(vxn)
  let vb = v(vip) - v(vin)
  wrdata dm_{$name}_v.txt va vb
  alter vinjp ac = 0
  alter vinjn ac = 0
  alter iinjp ac = 0.5
  alter iinjn ac = -0.5
  ac dec 40 10 2g
  let ib = vinjn#branch - vinjp#branch
  let ia = 1 - ib
  let vb = v(vip) - v(vin)
  let vod = v(outp) - v(outn)
  wrdata dm_{$name}_i.txt ia ib vb vod
  let level = level + 1
end
.endc
.end
