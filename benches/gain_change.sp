babad gain change from one to four and back, pd and the selects from the synthesised controller

* the pins hold +0.125 V, full scale at gain four; the code is gain one until
* the controller has released and settled, gain four at 701 ns and gain one
* again at 1301 ns, each between two clock edges
.include "$ROOT/spice/babad.spice"
.include "$ROOT/build/ctrl/babad_ctrl.spice"

vsup vdd 0 {vdd}
vcm vocm 0 0.6
vsp sp 0 0.8140625
vsn sn 0 0.6859375
rsp sp inp 50
rsn sn inn 50
xdut vdd 0 inp inn outp outn vocm pd sel1 sel2 sel4 babad
cloadp outp 0 1p
cloadn outn 0 1p

* controller on its own supply, so pd and the selects reach the macro below vdd at fast_hot
vdig dvdd 0 {vdd_digital}
vclock clock_source 0 pulse(0 {vdd_digital} 10n 0.2n 0.2n 9.8n 20n)
xclockbuf clk clock_source dvdd 0 sg13g2_buf_2
vreset rst_n 0 pwl(0 0 5n 0 5.2n {vdd_digital})
ven en 0 pwl(0 0 23n 0 23.5n {vdd_digital})
vgain1 gain_1 0 pwl(0 0 701n 0 701.5n {vdd_digital} 1301n {vdd_digital} 1301.5n 0)
vgain0 gain_0 0 0
xctrl dvdd 0 clk rst_n en gain_0 gain_1 dvdd 0 0 dvdd dvdd pd sel1 sel2 sel4 ready babad_ctrl
xreadyload ready_buffered ready dvdd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn pd sel1 sel2 sel4 ready

* the transient starts in reset, so in power-down; the step is held to 1 ns
tran 0.1n 1900n 0 1n
let vod = v(outp) - v(outn)
wrdata change.txt vod pd sel1 sel2 sel4 ready
.endc
.end
