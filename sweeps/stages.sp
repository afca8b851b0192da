babad stage gains and device conductances at zero and full-scale input

* the loop stays closed and is excited by a current at the feedback nodes, as
* in the current run of loop_dm, so that each output sees rf to the virtual
* ground and the stage gains multiply to loop_dm's a0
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
vinjp vip vxp 0
vinjn vin vxn 0
iinjp 0 vxp dc 0 ac 0.5
iinjn 0 vxn dc 0 ac -0.5

.control
set num_threads=1
let level = 0
foreach name zero full
  let side = 0.128125 * level
  let high = source_cm + side
  let low = source_cm - side
  alter vsp dc = $&high
  alter vsn dc = $&low
  op
  echo "case $name: outp $&v(outp) outn $&v(outn) first_p $&v(xota.first_p) first_n $&v(xota.first_n) tail $&v(xota.tail) vcmfb $&v(vcmfb)"

  * devices of the signal path, both sides
  foreach dev xm1 xm2 xm3 xm4 xm13 xm14 xm17 xm18
    let ids = @n.xota.{$dev}.nsg13_lv_nmos[ids]
    let vds = @n.xota.{$dev}.nsg13_lv_nmos[vds]
    let vdss = @n.xota.{$dev}.nsg13_lv_nmos[vdss]
    let gm = @n.xota.{$dev}.nsg13_lv_nmos[gm]
    let gmb = @n.xota.{$dev}.nsg13_lv_nmos[gmb]
    let gds = @n.xota.{$dev}.nsg13_lv_nmos[gds]
    echo "$name $dev ids $&ids vds $&vds vdss $&vdss gm $&gm gmb $&gmb gds $&gds"
  end
  foreach dev xm7 xm8 xm9 xm10 xm11 xm12 xms11 xms12
    let ids = @n.xota.{$dev}.nsg13_lv_pmos[ids]
    let vds = @n.xota.{$dev}.nsg13_lv_pmos[vds]
    let vdss = @n.xota.{$dev}.nsg13_lv_pmos[vdss]
    let gm = @n.xota.{$dev}.nsg13_lv_pmos[gm]
    let gmb = @n.xota.{$dev}.nsg13_lv_pmos[gmb]
    let gds = @n.xota.{$dev}.nsg13_lv_pmos[gds]
    echo "$name $dev ids $&ids vds $&vds vdss $&vdss gm $&gm gmb $&gmb gds $&gds"
  end

  * headroom of the plus side: pair and cascode room less both saturation
  * voltages, vsg of the second stage less the load's saturation voltage, and
  * the drop across the second stage's source switch
  let pair_room = @n.xota.xm1.nsg13_lv_nmos[vds] - @n.xota.xm1.nsg13_lv_nmos[vdss] + @n.xota.xm3.nsg13_lv_nmos[vds] - @n.xota.xm3.nsg13_lv_nmos[vdss]
  let vsg_second = v(xota.source_p) - v(xota.first_p)
  let load_room = vsg_second - @n.xota.xm7.nsg13_lv_pmos[vdss]
  let switch_drop = v(vdd) - v(xota.source_p)
  echo "$name headroom: pair and cascode $&pair_room vsg11 $&vsg_second vsg11 less load vdss $&load_room switch drop $&switch_drop"

  * output conductances of each stage, per side (siemens)
  let gload_p = @n.xota.xm7.nsg13_lv_pmos[gds] + @n.xota.xm9.nsg13_lv_pmos[gds]
  let gload_n = @n.xota.xm8.nsg13_lv_pmos[gds] + @n.xota.xm10.nsg13_lv_pmos[gds]
  let r1 = 1 / @n.xota.xm1.nsg13_lv_nmos[gds]
  let r3 = 1 / @n.xota.xm3.nsg13_lv_nmos[gds]
  let gcasc_p = 1 / (r1 + r3 + (@n.xota.xm3.nsg13_lv_nmos[gm] + @n.xota.xm3.nsg13_lv_nmos[gmb]) * r1 * r3)
  let r1 = 1 / @n.xota.xm2.nsg13_lv_nmos[gds]
  let r3 = 1 / @n.xota.xm4.nsg13_lv_nmos[gds]
  let gcasc_n = 1 / (r1 + r3 + (@n.xota.xm4.nsg13_lv_nmos[gm] + @n.xota.xm4.nsg13_lv_nmos[gmb]) * r1 * r3)
  let r13 = 1 / @n.xota.xm13.nsg13_lv_nmos[gds]
  let rlow = 1 / @n.xota.xm17.nsg13_lv_nmos[gds]
  let gsink_p = 1 / (r13 + rlow + (@n.xota.xm13.nsg13_lv_nmos[gm] + @n.xota.xm13.nsg13_lv_nmos[gmb]) * r13 * rlow)
  let r13 = 1 / @n.xota.xm14.nsg13_lv_nmos[gds]
  let rlow = 1 / @n.xota.xm18.nsg13_lv_nmos[gds]
  let gsink_n = 1 / (r13 + rlow + (@n.xota.xm14.nsg13_lv_nmos[gm] + @n.xota.xm14.nsg13_lv_nmos[gmb]) * r13 * rlow)
  let gsecond_p = @n.xota.xm11.nsg13_lv_pmos[gds]
  let gsecond_n = @n.xota.xm12.nsg13_lv_pmos[gds]
  let gm_pair = (@n.xota.xm1.nsg13_lv_nmos[gm] + @n.xota.xm2.nsg13_lv_nmos[gm]) / 2
  let gm_second = (@n.xota.xm11.nsg13_lv_pmos[gm] + @n.xota.xm12.nsg13_lv_pmos[gm]) / 2
  echo "$name first node p: load $&gload_p pair cascode $&gcasc_p; n: load $&gload_n pair cascode $&gcasc_n"
  echo "$name output p: second stage $&gsecond_p sink $&gsink_p; n: second stage $&gsecond_n sink $&gsink_n; gm pair $&gm_pair gm second $&gm_second"

  * stage gains at 10 Hz
  ac lin 1 10 10
  let a_in = v(vip) - v(vin)
  let a_first = v(xota.first_p) - v(xota.first_n)
  let a_out = v(outp) - v(outn)
  let first_db = db(a_first / a_in)
  let second_db = db(a_out / a_first)
  let total_db = db(a_out / a_in)
  print first_db second_db total_db
  let level = level + 1
end
.endc
.end
