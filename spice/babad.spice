* babad: fully differential adc driver, outp - outn = +2 (inp - inn)

.subckt babad vdd vss inp inn outp outn vocm pd
xbias vdd vss pd pdr pdb vbn vbp babad_bias
xota vdd vss vxp vxn outp outn vbn vbp vcmfb pdr pdb babad_ota
xcmfb vdd vss outp outn vocm vbn vcmfb pdr pdb babad_cmfb
xfb vxp vxn outp outn inp inn vss babad_fb
.ends babad
