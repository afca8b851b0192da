babad power-down current of every branch from vdd

* as the supply bench: active, then power-down with pd at vdd, then with pd at
* 1.08 V; each device that meets vdd is read at the end of both holds. Each
* hold is 10 us, because the stacked switches' middle nodes settle slowly
.include "$ROOT/spice/babad.spice"

.param pdlow = {min(vdd, 1.08)}
vsup vdd 0 {vdd}
vcm vocm 0 0.6
vpd pd 0 pwl(0 0 1u 0 1.005u {vdd} 11u {vdd} 11.005u {pdlow})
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
set pmos_at_vdd = ( xota.xm7 xota.xm8 xota.xm9 xota.xm10 xota.xms11 xota.xms12 xota.xm19 xota.xm20 xcmfb.xmsop xcmfb.xmson xcmfb.xmscm xcmfb.xmdcm xcmfb.xmdref xcmfb.xmpu xbias.xm2 xbias.xm4 xbias.xm6 xbias.xm8 xbias.xm15 xbias.xm17 xbias.xm18 xbias.xm23 xbias.xm25 )
save vsup#branch vcm#branch vpd#branch vsp#branch vsn#branch outp outn
save xdut.xota.first_p xdut.xota.source_p xdut.xota.pair_p xdut.xota.tail xdut.xota.tail_stack xdut.xota.tail_mirror xdut.xota.casc xdut.xota.sink_p xdut.xcmfb.common_a xdut.xcmfb.stack_a xdut.xcmfb.cascode_a xdut.xcmfb.tail_a xdut.vcmfb xdut.xcmfb.sense_op
foreach dev $pmos_at_vdd
  save @n.xdut.{$dev}.nsg13_lv_pmos[ids]
end
save @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
tran 2n 21u 0 20n
foreach hold 10.9u 20.9u
  echo "hold at $hold"
  meas tran ivdd find vsup#branch at=$hold
  meas tran ivocm find vcm#branch at=$hold
  meas tran ipd find vpd#branch at=$hold
  meas tran iinp find vsp#branch at=$hold
  meas tran iinn find vsn#branch at=$hold
  meas tran voutp find outp at=$hold
  meas tran voutn find outn at=$hold
  foreach node xota.first_p xota.source_p xota.pair_p xota.tail xota.tail_stack xota.tail_mirror xota.casc xota.sink_p xcmfb.common_a xcmfb.stack_a xcmfb.cascode_a xcmfb.tail_a vcmfb xcmfb.sense_op
    meas tran vnode find v(xdut.{$node}) at=$hold
    echo "$hold node $node $&vnode"
  end
  meas tran ipass find @n.xdut.xbias.xm1.nsg13_lv_nmos[ids] at=$hold
  foreach dev $pmos_at_vdd
    meas tran idev find @n.xdut.{$dev}.nsg13_lv_pmos[ids] at=$hold
    echo "$hold $dev $&idev"
  end
end
.endc
.end
