* babad: fully differential adc driver, outp - outn = g (inp - inn), g = 1, 2 or 4 by sel1, sel2 or sel4

.subckt babad vdd vss inp inn outp outn vocm pd sel1 sel2 sel4
xbias vdd vss pd pdr pdb vbn vbp babad_bias
xota vdd vss vxp vxn outp outn vbn vbp vcmfb pdr pdb babad_ota
xcmfb vdd vss outp outn vocm vbn vcmfb pdr pdb babad_cmfb
xfb vdd vss vxp vxn outp outn inp inn sel1 sel2 sel4 babad_fb
.ends babad
