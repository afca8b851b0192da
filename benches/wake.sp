babad wake-up from power-down at full-scale input, pd from the synthesised controller

* +0.25 V is held at the pins throughout. In power-down each output follows
* the opposite input, so the release makes the largest differential step
.include "$ROOT/spice/babad.spice"
.include "$ROOT/build/ctrl/babad_ctrl.spice"

vsup vdd 0 {vdd}
vcm vocm 0 0.6
vsp sp 0 0.878125
vsn sn 0 0.621875
rsp sp inp 50
rsn sn inn 50
xdut vdd 0 inp inn outp outn vocm pd sel1 sel2 sel4 babad
cloadp outp 0 1p
cloadn outn 0 1p

* controller on its own supply, so pd reaches the macro below vdd at fast_hot
vdig dvdd 0 {vdd_digital}
vclock clock_source 0 pulse(0 {vdd_digital} 10n 0.2n 0.2n 9.8n 20n)
xclockbuf clk clock_source dvdd 0 sg13g2_buf_2
vreset rst_n 0 pwl(0 0 5n 0 5.2n {vdd_digital})
ven en 0 pwl(0 0 23n 0 23.5n {vdd_digital})
* gain code 1 (gain two)
xctrl dvdd 0 clk rst_n en dvdd 0 dvdd 0 0 dvdd dvdd pd sel1 sel2 sel4 ready babad_ctrl
xreadyload ready_buffered ready dvdd 0 sg13g2_buf_1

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
save outp outn inp inn vocm pd ready

* the transient starts in reset, so in power-down. pd falls on the third
* clock edge after en and ready 500 ns later; the step is held to 1 ns. The
* selects come from the controller too, so no operating point without it
* gives the active output: each release is judged against its own output
* held over the last 100 ns, which must be twice the input at the pins
tran 0.1n 650n 0 1n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vcm_err = (v(outp) + v(outn)) / 2 - v(vocm)
wrdata wake.txt vod vid pd vcm_err ready

alter vforce dc = 1
tran 0.1n 650n 0 1n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vcm_err = (v(outp) + v(outn)) / 2 - v(vocm)
wrdata recover.txt vod vid pd vcm_err ready
.endc
.end
