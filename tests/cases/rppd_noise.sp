one rppd resistor: noise against 4kTR

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
.endc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
ibias 0 top dc 10u ac 1
xr top 0 0 rppd w=1u l=7.2u m=1 b=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ohm = v(top) / 10u
wrdata resistance.txt ohm
noise v(top) ibias lin 1 1meg 1meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
