babad differential step response and static gain

* the 50 ohm sources are scaled by 2050/2000 so that the pins see about
* -0.25 V and +0.25 V; every figure is taken at the pins. The step sits in
* series sources that are zero at dc and at time zero, so that an operating
* point that falls back to a transient one still sees the levels set below
.include "$ROOT/spice/babad.spice"

vsup vdd 0 {vdd}
vcm vocm 0 0.6
vpd pd 0 0
vsp level_p 0 dc 0.75
vsn level_n 0 dc 0.75
vstepp sp level_p dc 0 pwl(0 0 50n 0 51n 0.25625)
vstepn sn level_n dc 0 pwl(0 0 50n 0 51n -0.25625)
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
save inp inn outp outn vocm

* settled points at both ends of the step and at zero
let level = -1
foreach name low zero high
  let side = 0.128125 * level
  let high = 0.75 + side
  let low = 0.75 - side
  alter vsp dc = $&high
  alter vsn dc = $&low
  op
  let vod = v(outp) - v(outn)
  let vid = v(inp) - v(inn)
  let vcm_err = (v(outp) + v(outn)) / 2 - v(vocm)
  wrdata op_{$name}.txt vod vid vcm_err
  let level = level + 1
end

* the transient starts at the low end and steps to the high end
alter vsp dc = 0.621875
alter vsn dc = 0.878125
tran 0.05n 400n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
wrdata tran.txt vod vid
.endc
.end
