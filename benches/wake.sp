babad wake-up from power-down at full-scale input

* +0.25 V is held at the pins throughout. In power-down each output follows
* the opposite input, so the release makes the largest differential step
.include "$ROOT/spice/babad.spice"

vsup vdd 0 {vdd}
vcm vocm 0 0.6
vpd pd 0 dc 0 pwl(0 {vdd} 100n {vdd} 105n 0)
vsp sp 0 0.878125
vsn sn 0 0.621875
rsp sp inp 50
rsn sn inn 50
xdut vdd 0 inp inn outp outn vocm pd babad
cloadp outp 0 1p
cloadn outn 0 1p

* second release: both outputs held at 0.1 V until pd falls
vforce force 0 dc 0
bclamp clamp 0 v = v(force) * v(pd)
sclampp outp low clamp 0 clampswitch
sclampn outn low clamp 0 clampswitch
vlow low 0 0.1
.model clampswitch sw vt=0.3 vh=0.05 ron=10 roff=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn vocm pd

* active operating point at the same input
op
let vod = v(outp) - v(outn)
wrdata op_ref.txt vod

* the transient starts from the dc values, so start in power-down
let supply = @vsup[dc]
alter vpd dc = $&supply
tran 0.1n 1.4u
let vod = v(outp) - v(outn)
let vcm_err = (v(outp) + v(outn)) / 2 - v(vocm)
wrdata wake.txt vod pd vcm_err

alter vforce dc = 1
tran 0.1n 1.4u
let vod = v(outp) - v(outn)
let vcm_err = (v(outp) + v(outn)) / 2 - v(vocm)
wrdata recover.txt vod pd vcm_err
.endc
.end
