babad bias start-up after power-down release and after a supply ramp

* a bench mirror of vbn reads the bias current: 10 um at L = 0.5 um carries
* 20 uA at typical
.include "$ROOT/spice/babad.spice"

vsup vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vcm vocm 0 0.6
vpd pd 0 dc 0 pwl(0 {vdd} 100n {vdd} 105n 0)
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
xprobe probe xdut.vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
vprobe probe 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd pd vprobe#branch

* active operating point, with pd low at time zero as well, since an
* operating point that falls back to a transient one takes the waveform
alter @vpd[pwl] = [ 0 0 1 0 ]
op
let iprobe = -vprobe#branch
wrdata bias_ref.txt iprobe

* release from power-down; the transient starts from the dc values
let supply = @vsup[dc]
alter vpd dc = $&supply
alter @vpd[pwl] = [ 0 $&supply 100n $&supply 105n 0 ]
tran 0.2n 1.1u
let iprobe = -vprobe#branch
wrdata release.txt iprobe pd

* 10 us ramp from zero with pd low, every node discharged at the start
let supply = @vsup[dc]
alter vpd dc = 0
alter @vpd[pwl] = [ 0 0 1 0 ]
alter vsup dc = 0
alter @vsup[pwl] = [ 0 0 10u $&supply ]
tran 2n 11u uic
let iprobe = -vprobe#branch
wrdata ramp.txt iprobe vdd
.endc
.end
