babad at gains one and four: bandwidth, differential loop, step and noise

* the top level is drawn out as in the loop bench, with a series and a shunt
* injection source at each feedback node. Both are zero for the closed-loop,
* step and noise analyses, so that one circuit serves every analysis
.include "$ROOT/spice/babad.spice"

.csparam vdd_digital = {vdd_digital}

vsup vdd 0 {vdd}
vcm vocm 0 0.6
vpd pd 0 0
vsp level_p 0 dc 0.75 ac 0.5
vsn level_n 0 dc 0.75 ac -0.5
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0
xbias vdd 0 pd pdr pdb vbn vbp babad_bias
xota vdd 0 vip vin outp outn vbn vbp vcmfb pdr pdb babad_ota
xcmfb vdd 0 outp outn vocm vbn vcmfb pdr pdb babad_cmfb
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel4 sel4 0 0
xfb vdd 0 vxp vxn outp outn inp inn sel1 sel2 sel4 babad_fb
cloadp outp 0 1p
cloadn outn 0 1p

* injection, differential
vinjp vip vxp dc 0 ac 0
vinjn vin vxn dc 0 ac 0
iinjp 0 vxp dc 0 ac 0
iinjn 0 vxn dc 0 ac 0

* input step, a unit edge scaled to each gain's full scale. It is zero at dc
* and at time zero, so that an operating point that falls back to a transient
* one still sees the levels of the sources above
vedge edge 0 dc 0 pwl(0 0 50n 0 51n 1)
estepp sp level_p edge 0 0
estepn sn level_n edge 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vip vin vxp vxn inp inn outp outn vocm vinjp#branch vinjn#branch onoise_spectrum

* the levels are kept in the const plot, which every analysis plot can read
foreach gain 1 4

  * select
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel4 dc = 0
  alter vsel{$gain} dc = $&vdd_digital

  * full scale at the pins is 0.5 V / g differential; each 50 ohm source is
  * raised by (Rin + 50) / Rin, with Rin = 9 kOhm / (g + 1)
  setplot const
  let rin = 9e3 / ($gain + 1)
  let side = 0.25 / $gain * (rin + 50) / rin

  * closed loop and noise at zero input
  alter vsp dc = 0.75
  alter vsn dc = 0.75
  alter vsp ac = 0.5
  alter vsn ac = -0.5
  ac dec 40 1k 1g
  let vod = v(outp) - v(outn)
  let vid = v(inp) - v(inn)
  wrdata gain{$gain}_ac.txt vod vid
  ac lin 1 1meg 1meg
  let vod = v(outp) - v(outn)
  let vid = v(inp) - v(inn)
  wrdata gain{$gain}_gain.txt vod vid
  noise v(outp,outn) vsp lin 1 1meg 1meg
  wrdata gain{$gain}_noise.txt onoise_spectrum
  alter vsp ac = 0
  alter vsn ac = 0

  * settled points at both ends of the step and at zero
  setplot const
  let level = -1
  foreach name low zero high
    setplot const
    let high = 0.75 + side * level
    let low = 0.75 - side * level
    let level = level + 1
    alter vsp dc = $&high
    alter vsn dc = $&low
    op
    let vod = v(outp) - v(outn)
    let vid = v(inp) - v(inn)
    let vcm_err = (v(outp) + v(outn)) / 2 - v(vocm)
    wrdata gain{$gain}_op_{$name}.txt vod vid vcm_err
  end

  * the transient starts at the low end and steps to the high end
  setplot const
  let high = 0.75 - side
  let low = 0.75 + side
  let rise = 2 * side
  let fall = -2 * side
  alter vsp dc = $&high
  alter vsn dc = $&low
  alter estepp gain = $&rise
  alter estepn gain = $&fall
  tran 0.05n 400n
  let vod = v(outp) - v(outn)
  let vid = v(inp) - v(inn)
  wrdata gain{$gain}_tran.txt vod vid
  alter estepp gain = 0
  alter estepn gain = 0

  * differential loop at zero input, then full scale
  setplot const
  let level = 0
  foreach name zero full
    setplot const
    let high = 0.75 + side * level
    let low = 0.75 - side * level
    let level = level + 1
    alter vsp dc = $&high
    alter vsn dc = $&low
    alter vinjp ac = 0.5
    alter vinjn ac = -0.5
    alter iinjp ac = 0
    alter iinjn ac = 0
    ac dec 40 10 2g
    let va = v(vxp) - v(vxn)
    let vb = v(vip) - v(vin)
    wrdata gain{$gain}_dm_{$name}_v.txt va vb
    alter vinjp ac = 0
    alter vinjn ac = 0
    alter iinjp ac = 0.5
    alter iinjn ac = -0.5
    ac dec 40 10 2g
    let ib = vinjn#branch - vinjp#branch
    let ia = 1 - ib
    let vb = v(vip) - v(vin)
    let vod = v(outp) - v(outn)
    wrdata gain{$gain}_dm_{$name}_i.txt ia ib vb vod
  end
  alter iinjp ac = 0
  alter iinjn ac = 0
end
.endc
.end
