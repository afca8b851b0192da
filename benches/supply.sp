babad supply current, active and in power-down, and the controller's current on its digital supply

* power-down is held twice: with pd at vdd, then with pd at 1.08 V as from a
* digital supply below vdd. The power-down figure adds to the vdd current what
* every other source delivers into the macro, the selects' sources too. Current that leaves through a
* signal pin came from vdd and is counted there once
.include "$ROOT/spice/babad.spice"
.include "$ROOT/build/ctrl/babad_ctrl.spice"

* the first hold is 500 us because at typical the current still moves by 1.5 %
* between 200 and 300 us, while nodes left floating in power-down discharge on
* leakage; at fast_hot it is flat to 0.01 % after 10 us. The figures are read
* over the last 100 us of the first hold and the last 50 us of the second
.param pdlow = {min(vdd, 1.08)}
vsup vdd 0 {vdd}
vcm vocm 0 0.6
vpd pd 0 pwl(0 0 1u 0 1.005u {vdd} 501u {vdd} 501.005u {pdlow})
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

* controller with en low, so pd stays high. The clock makes 12 pulses and
* stops low at 240 ns, before the holds, because its edges hold the time step
* down. The clock buffer and the ready load take a supply of their own, so
* vdig carries the controller alone
vdig dvdd 0 {vdd_digital}
vneighbours neighbour_dvdd 0 {vdd_digital}
vclock clock_source 0 pulse(0 {vdd_digital} 10n 0.2n 0.2n 9.8n 20n 12)
xclockbuf clk clock_source neighbour_dvdd 0 sg13g2_buf_2
vreset rst_n 0 pwl(0 0 5n 0 5.2n {vdd_digital})
ven en 0 0
* gain code 1 (gain two); the controller's selects reach no pin of the macro, and each drives 5 fF
xctrl dvdd 0 clk rst_n en dvdd 0 dvdd 0 0 dvdd dvdd controller_pd controller_sel1 controller_sel2 controller_sel4
+ ready babad_ctrl
csel1 controller_sel1 0 5f
csel2 controller_sel2 0 5f
csel4 controller_sel4 0 5f
xreadyload ready_buffered ready neighbour_dvdd 0 sg13g2_buf_1

* the macro's pd pin, 4.3 fF with pd low and 0.5 fF with pd high (ac at typical)
cpdload controller_pd 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save pd vsup#branch vcm#branch vpd#branch vsp#branch vsn#branch vdig#branch controller_pd clk
+ vsel1#branch vsel2#branch vsel4#branch

* at slow_cold neither gmin nor source stepping finds the operating point
* with the controller in the circuit, and the default transient op (100 ns
* steps) stalls on the pd restorer; 1 ns steps carry it through
optran 1 1 1 1n 2u 0
tran 1n 601u 0 2u
let ivdd = -vsup#branch
let ivocm = -vcm#branch
let ipd = -vpd#branch
let iinp = -vsp#branch
let iinn = -vsn#branch
let idigital = -vdig#branch
let isel1 = -vsel1#branch
let isel2 = -vsel2#branch
let isel4 = -vsel4#branch
wrdata supply.txt ivdd ivocm ipd iinp iinn pd idigital controller_pd clk isel1 isel2 isel4
.endc
.end
