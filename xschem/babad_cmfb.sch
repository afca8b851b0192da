v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {short, off in power-down} -80 -428 0 1 0.2 0.2 {}
T {upper half, two bars
59 kOhm, 5 uA} 120 -340 0 0 0.2 0.2 {}
T {lower half, two bars} 120 -150 0 0 0.2 0.2 {}
T {24 fF across
the lower half} -105 -80 0 1 0.2 0.2 {}
T {wire estimate} -225 -110 0 1 0.2 0.2 {}
T {divider as for vop} 1220 -340 0 0 0.2 0.2 {}
T {wire estimate} 875 -110 0 1 0.2 0.2 {}
T {divider as for vop} 1940 -340 0 1 0.2 0.2 {}
T {wire estimate} 2285 -110 0 0 0.2 0.2 {}
T {l 0.2 for source headroom
gm/ID 17, 45 uA} 370 -176 0 0 0.2 0.2 {}
T {l 0.2 for source headroom
gm/ID 17, 45 uA} 670 -176 0 1 0.2 0.2 {}
T {0.74 kOhm
linear to full scale} 320 -110 0 1 0.2 0.2 {}
T {0.74 kOhm
linear to full scale} 715 -75 0 0 0.2 0.2 {}
T {two short switches in series,
off in power-down} 550 54 0 0 0.2 0.2 {}
T {gate at vocm, ota pair density
l 0.3} 550 234 0 0 0.2 0.2 {}
T {90 uA, 1/3.8
of the ota tail, trimmed for
the output common mode} 550 324 0 0 0.2 0.2 {}
T {wire estimate} 425 365 0 1 0.2 0.2 {}
T {l 0.2 for source headroom
gm/ID 17, 45 uA} 1390 -176 0 0 0.2 0.2 {}
T {l 0.2 for source headroom
gm/ID 17, 45 uA} 1690 -176 0 1 0.2 0.2 {}
T {0.74 kOhm
linear to full scale} 1340 -75 0 1 0.2 0.2 {}
T {0.74 kOhm
linear to full scale} 1740 -110 0 0 0.2 0.2 {}
T {two short switches in series,
off in power-down} 1510 54 0 1 0.2 0.2 {}
T {gate at vocm, ota pair density
l 0.3} 1510 234 0 1 0.2 0.2 {}
T {90 uA, 1/3.8
of the ota tail, trimmed for
the output common mode} 1510 324 0 1 0.2 0.2 {}
T {master of the ota loads
ratio 2, 89 uA} 1290 -715 0 0 0.2 0.2 {}
T {same as MDCM
equal pair drains} 1290 -575 0 0 0.2 0.2 {}
T {short, lifts vcmfb
in power-down} 1660 -715 0 0 0.2 0.2 {}
T {wire estimate} 2395 -545 0 0 0.2 0.2 {}
T {each divider halves the output swing and lifts it to (v + vdd) / 2, so every pair stays within 0.125 V of balance at full scale
cascode gates at vocm hold each tail drain near the ota tail drain at every corner, which keeps the tail ratio
the vcmfb diode is the master of the two ota loads, each twice its size} -300 440 0 0 0.25 0.25 {}
N -300 -780 1200 -780 {lab=vdd}
N 1200 -780 1560 -780 {lab=vdd}
N -300 380 -210 380 {lab=vss}
N -210 380 440 380 {lab=vss}
N 440 380 520 380 {lab=vss}
N 520 380 890 380 {lab=vss}
N 890 380 1540 380 {lab=vss}
N 1540 380 2270 380 {lab=vss}
N 2270 380 2380 380 {lab=vss}
N 0 -420 0 -450 {lab=vdd}
N 0 -450 0 -470 {lab=vdd}
N 0 -390 0 -370 {lab=top_op}
N 0 -310 0 -290 {lab=upper_op}
N 0 -230 0 -220 {lab=sense_op}
N 0 -220 0 -200 {lab=sense_op}
N 0 -200 0 -190 {lab=sense_op}
N 0 -130 0 -110 {lab=lower_op}
N 0 -50 0 -30 {lab=vop}
N 0 -30 0 0 {lab=vop}
N 0 -200 -90 -200 {lab=sense_op}
N -90 -200 -210 -200 {lab=sense_op}
N -90 -200 -90 -160 {lab=sense_op}
N -90 -100 -90 -30 {lab=vop}
N -90 -30 0 -30 {lab=vop}
N -210 -200 -210 -180 {lab=sense_op}
N -210 -120 -210 380 {lab=vss}
N 0 -220 300 -220 {lab=sense_op}
N 340 -220 420 -220 {lab=vss}
N 340 -250 340 -640 {lab=vcmfb}
N 340 -190 340 -140 {lab=source_aop}
N 340 -80 340 -40 {lab=common_a}
N 340 -40 520 -40 {lab=common_a}
N 520 -40 700 -40 {lab=common_a}
N 700 -80 700 -40 {lab=common_a}
N 520 -40 520 -10 {lab=common_a}
N 700 -220 620 -220 {lab=vss}
N 700 -250 700 -500 {lab=mirror_cm}
N 700 -190 700 -140 {lab=source_acm}
N 520 20 600 20 {lab=vss}
N 520 50 520 70 {lab=stack_a}
N 520 100 600 100 {lab=vss}
N 520 130 520 160 {lab=cascode_a}
N 520 190 600 190 {lab=vss}
N 520 220 520 250 {lab=tail_a}
N 520 280 520 310 {lab=vss}
N 520 310 520 380 {lab=vss}
N 360 280 440 280 {lab=vbn}
N 440 280 480 280 {lab=vbn}
N 440 280 440 300 {lab=vbn}
N 440 360 440 380 {lab=vss}
N 1100 -420 1100 -450 {lab=vdd}
N 1100 -450 1100 -470 {lab=vdd}
N 1100 -390 1100 -370 {lab=top_cm}
N 1100 -310 1100 -290 {lab=upper_cm}
N 1100 -230 1100 -220 {lab=sense_cm}
N 1100 -220 1100 -200 {lab=sense_cm}
N 1100 -200 1100 -190 {lab=sense_cm}
N 1100 -130 1100 -110 {lab=lower_cm}
N 1100 -50 1100 -30 {lab=vocm}
N 1100 -30 1100 0 {lab=vocm}
N 1100 -200 1010 -200 {lab=sense_cm}
N 1010 -200 890 -200 {lab=sense_cm}
N 1010 -200 1010 -160 {lab=sense_cm}
N 1010 -100 1010 -30 {lab=vocm}
N 1010 -30 1100 -30 {lab=vocm}
N 890 -200 890 -180 {lab=sense_cm}
N 890 -120 890 380 {lab=vss}
N 1100 -220 740 -220 {lab=sense_cm}
N 1100 -220 1320 -220 {lab=sense_cm}
N 1360 -220 1440 -220 {lab=vss}
N 1360 -250 1360 -500 {lab=mirror_cm}
N 1360 -190 1360 -140 {lab=source_bcm}
N 1360 -80 1360 -40 {lab=common_b}
N 1360 -40 1540 -40 {lab=common_b}
N 1540 -40 1720 -40 {lab=common_b}
N 1720 -80 1720 -40 {lab=common_b}
N 1540 -40 1540 -10 {lab=common_b}
N 1720 -220 1640 -220 {lab=vss}
N 1720 -250 1720 -640 {lab=vcmfb}
N 1720 -190 1720 -140 {lab=source_bon}
N 1540 20 1460 20 {lab=vss}
N 1540 50 1540 70 {lab=stack_b}
N 1540 100 1460 100 {lab=vss}
N 1540 130 1540 160 {lab=cascode_b}
N 1540 190 1460 190 {lab=vss}
N 1540 220 1540 250 {lab=tail_b}
N 1540 280 1540 310 {lab=vss}
N 1540 310 1540 380 {lab=vss}
N 2060 -420 2060 -450 {lab=vdd}
N 2060 -450 2060 -470 {lab=vdd}
N 2060 -390 2060 -370 {lab=top_on}
N 2060 -310 2060 -290 {lab=upper_on}
N 2060 -230 2060 -220 {lab=sense_on}
N 2060 -220 2060 -200 {lab=sense_on}
N 2060 -200 2060 -190 {lab=sense_on}
N 2060 -130 2060 -110 {lab=lower_on}
N 2060 -50 2060 -30 {lab=von}
N 2060 -30 2060 0 {lab=von}
N 2060 -200 2150 -200 {lab=sense_on}
N 2150 -200 2270 -200 {lab=sense_on}
N 2150 -200 2150 -160 {lab=sense_on}
N 2150 -100 2150 -30 {lab=von}
N 2150 -30 2060 -30 {lab=von}
N 2270 -200 2270 -180 {lab=sense_on}
N 2270 -120 2270 380 {lab=vss}
N 2060 -220 1760 -220 {lab=sense_on}
N 340 -640 1200 -640 {lab=vcmfb}
N 1200 -640 1560 -640 {lab=vcmfb}
N 1560 -640 1720 -640 {lab=vcmfb}
N 1720 -640 2380 -640 {lab=vcmfb}
N 2380 -640 2440 -640 {lab=vcmfb}
N 2380 -640 2380 -610 {lab=vcmfb}
N 2380 -550 2380 380 {lab=vss}
N 700 -500 1200 -500 {lab=mirror_cm}
N 1200 -500 1360 -500 {lab=mirror_cm}
N 1200 -780 1200 -730 {lab=vdd}
N 1200 -700 1200 -730 {lab=vdd}
N 1200 -670 1200 -660 {lab=vcmfb}
N 1200 -660 1200 -640 {lab=vcmfb}
N 1160 -700 1160 -660 {lab=vcmfb}
N 1160 -660 1200 -660 {lab=vcmfb}
N 1560 -780 1560 -730 {lab=vdd}
N 1560 -700 1560 -730 {lab=vdd}
N 1560 -670 1560 -640 {lab=vcmfb}
N 1200 -590 1200 -610 {lab=vdd}
N 1200 -560 1200 -590 {lab=vdd}
N 1200 -530 1200 -520 {lab=mirror_cm}
N 1200 -520 1200 -500 {lab=mirror_cm}
N 1160 -560 1160 -520 {lab=mirror_cm}
N 1160 -520 1200 -520 {lab=mirror_cm}
C {iopin.sym} -300 -780 2 0 {name=p1 lab=vdd}
C {iopin.sym} -300 380 2 0 {name=p2 lab=vss}
C {ipin.sym} 0 0 3 0 {name=p3 lab=vop}
C {ipin.sym} 2060 0 3 0 {name=p4 lab=von}
C {ipin.sym} 1100 0 3 0 {name=p5 lab=vocm}
C {ipin.sym} 360 280 0 0 {name=p6 lab=vbn}
C {opin.sym} 2440 -640 0 0 {name=p7 lab=vcmfb}
C {ipin.sym} -40 -420 0 0 {name=p8 lab=pd}
C {ipin.sym} 1520 -700 0 0 {name=p9 lab=pdb}
C {devices/pmos_lv.sym} -20 -420 0 0 {name=MSOP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 0 -470 0 0 {name=l1 lab=vdd}
C {lab_wire.sym} 0 -380 0 0 {name=l2 lab=top_op}
C {sg13g2_pr/rppd.sym} 0 -340 0 0 {name=RUOP1 model=rppd spiceprefix=X w=0.5u l=58u b=0 m=1 body=vss}
C {lab_wire.sym} 0 -300 0 0 {name=l3 lab=upper_op}
C {sg13g2_pr/rppd.sym} 0 -260 0 0 {name=RUOP2 model=rppd spiceprefix=X w=0.5u l=58u b=0 m=1 body=vss}
C {lab_wire.sym} 200 -220 0 0 {name=l4 lab=sense_op}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=RLOP1 model=rppd spiceprefix=X w=0.5u l=58u b=0 m=1 body=vss}
C {lab_wire.sym} 0 -120 0 0 {name=l5 lab=lower_op}
C {sg13g2_pr/rppd.sym} 0 -80 0 0 {name=RLOP2 model=rppd spiceprefix=X w=0.5u l=58u b=0 m=1 body=vss}
C {sg13g2_pr/cap_cmim.sym} -90 -130 0 1 {name=COP model=cap_cmim spiceprefix=X w=4u l=4u m=1}
C {capa.sym} -210 -150 0 1 {name=CWOP m=1 value=10f}
C {devices/nmos_lv.sym} 320 -220 0 0 {name=MAOP model=sg13_lv_nmos spiceprefix=X w=12u l=0.2u ng=6 m=1 as=2.88p ad=2.28p ps=18.88u pd=14.28u}
C {lab_pin.sym} 420 -220 0 1 {name=l6 lab=vss}
C {lab_wire.sym} 340 -170 0 0 {name=l7 lab=source_aop}
C {sg13g2_pr/rppd.sym} 340 -110 0 0 {name=RSAOP model=rppd spiceprefix=X w=1.5u l=4u b=0 m=1 body=vss}
C {lab_wire.sym} 430 -40 0 0 {name=l8 lab=common_a}
C {devices/nmos_lv.sym} 720 -220 0 1 {name=MACM model=sg13_lv_nmos spiceprefix=X w=12u l=0.2u ng=6 m=1 as=2.88p ad=2.28p ps=18.88u pd=14.28u}
C {lab_pin.sym} 620 -220 0 0 {name=l9 lab=vss}
C {lab_wire.sym} 700 -170 0 1 {name=l10 lab=source_acm}
C {sg13g2_pr/rppd.sym} 700 -110 0 1 {name=RSACM model=rppd spiceprefix=X w=1.5u l=4u b=0 m=1 body=vss}
C {devices/nmos_lv.sym} 500 20 0 0 {name=MFA model=sg13_lv_nmos spiceprefix=X w=36u l=0.13u ng=12 m=1 as=7.74p ad=6.84p ps=47.16u pd=40.56u}
C {lab_pin.sym} 480 20 0 0 {name=l11 lab=pdb}
C {lab_pin.sym} 600 20 0 1 {name=l12 lab=vss}
C {lab_wire.sym} 520 60 0 0 {name=l41 lab=stack_a}
C {devices/nmos_lv.sym} 500 100 0 0 {name=MGA model=sg13_lv_nmos spiceprefix=X w=36u l=0.13u ng=12 m=1 as=7.74p ad=6.84p ps=47.16u pd=40.56u}
C {lab_pin.sym} 480 100 0 0 {name=l42 lab=pdb}
C {lab_pin.sym} 600 100 0 1 {name=l43 lab=vss}
C {lab_wire.sym} 520 145 0 0 {name=l13 lab=cascode_a}
C {devices/nmos_lv.sym} 500 190 0 0 {name=MCA model=sg13_lv_nmos spiceprefix=X w=37.5u l=0.3u ng=8 m=1 as=8.53125p ad=7.125p ps=50.515u pd=40.54u}
C {lab_pin.sym} 480 190 0 0 {name=l14 lab=vocm}
C {lab_pin.sym} 600 190 0 1 {name=l15 lab=vss}
C {lab_wire.sym} 520 235 0 0 {name=l16 lab=tail_a}
C {devices/nmos_lv.sym} 500 280 0 0 {name=MTA model=sg13_lv_nmos spiceprefix=X w=43.8u l=0.5u ng=9 m=1 as=9.052p ad=9.052p ps=52.3867u pd=52.3867u}
C {capa.sym} 440 330 0 1 {name=CWVBN m=1 value=20f}
C {devices/pmos_lv.sym} 1080 -420 0 0 {name=MSCM model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1060 -420 0 0 {name=l17 lab=pd}
C {lab_pin.sym} 1100 -470 0 0 {name=l18 lab=vdd}
C {lab_wire.sym} 1100 -380 0 0 {name=l19 lab=top_cm}
C {sg13g2_pr/rppd.sym} 1100 -340 0 0 {name=RUCM1 model=rppd spiceprefix=X w=0.5u l=58u b=0 m=1 body=vss}
C {lab_wire.sym} 1100 -300 0 0 {name=l20 lab=upper_cm}
C {sg13g2_pr/rppd.sym} 1100 -260 0 0 {name=RUCM2 model=rppd spiceprefix=X w=0.5u l=58u b=0 m=1 body=vss}
C {lab_wire.sym} 880 -220 0 0 {name=l21 lab=sense_cm}
C {sg13g2_pr/rppd.sym} 1100 -160 0 0 {name=RLCM1 model=rppd spiceprefix=X w=0.5u l=58u b=0 m=1 body=vss}
C {lab_wire.sym} 1100 -120 0 0 {name=l22 lab=lower_cm}
C {sg13g2_pr/rppd.sym} 1100 -80 0 0 {name=RLCM2 model=rppd spiceprefix=X w=0.5u l=58u b=0 m=1 body=vss}
C {sg13g2_pr/cap_cmim.sym} 1010 -130 0 1 {name=CCM model=cap_cmim spiceprefix=X w=4u l=4u m=1}
C {capa.sym} 890 -150 0 1 {name=CWCM m=1 value=10f}
C {devices/nmos_lv.sym} 1340 -220 0 0 {name=MBCM model=sg13_lv_nmos spiceprefix=X w=12u l=0.2u ng=6 m=1 as=2.88p ad=2.28p ps=18.88u pd=14.28u}
C {lab_pin.sym} 1440 -220 0 1 {name=l23 lab=vss}
C {lab_wire.sym} 1360 -170 0 0 {name=l24 lab=source_bcm}
C {sg13g2_pr/rppd.sym} 1360 -110 0 0 {name=RSBCM model=rppd spiceprefix=X w=1.5u l=4u b=0 m=1 body=vss}
C {lab_wire.sym} 1450 -40 0 0 {name=l25 lab=common_b}
C {devices/nmos_lv.sym} 1740 -220 0 1 {name=MBON model=sg13_lv_nmos spiceprefix=X w=12u l=0.2u ng=6 m=1 as=2.88p ad=2.28p ps=18.88u pd=14.28u}
C {lab_pin.sym} 1640 -220 0 0 {name=l26 lab=vss}
C {lab_wire.sym} 1720 -170 0 1 {name=l27 lab=source_bon}
C {sg13g2_pr/rppd.sym} 1720 -110 0 1 {name=RSBON model=rppd spiceprefix=X w=1.5u l=4u b=0 m=1 body=vss}
C {devices/nmos_lv.sym} 1560 20 0 1 {name=MFB model=sg13_lv_nmos spiceprefix=X w=36u l=0.13u ng=12 m=1 as=7.74p ad=6.84p ps=47.16u pd=40.56u}
C {lab_pin.sym} 1580 20 0 1 {name=l28 lab=pdb}
C {lab_pin.sym} 1460 20 0 0 {name=l29 lab=vss}
C {lab_wire.sym} 1540 60 0 1 {name=l44 lab=stack_b}
C {devices/nmos_lv.sym} 1560 100 0 1 {name=MGB model=sg13_lv_nmos spiceprefix=X w=36u l=0.13u ng=12 m=1 as=7.74p ad=6.84p ps=47.16u pd=40.56u}
C {lab_pin.sym} 1580 100 0 1 {name=l45 lab=pdb}
C {lab_pin.sym} 1460 100 0 0 {name=l46 lab=vss}
C {lab_wire.sym} 1540 145 0 1 {name=l30 lab=cascode_b}
C {devices/nmos_lv.sym} 1560 190 0 1 {name=MCB model=sg13_lv_nmos spiceprefix=X w=37.5u l=0.3u ng=8 m=1 as=8.53125p ad=7.125p ps=50.515u pd=40.54u}
C {lab_pin.sym} 1580 190 0 1 {name=l31 lab=vocm}
C {lab_pin.sym} 1460 190 0 0 {name=l32 lab=vss}
C {lab_wire.sym} 1540 235 0 1 {name=l33 lab=tail_b}
C {devices/nmos_lv.sym} 1560 280 0 1 {name=MTB model=sg13_lv_nmos spiceprefix=X w=43.8u l=0.5u ng=9 m=1 as=9.052p ad=9.052p ps=52.3867u pd=52.3867u}
C {lab_pin.sym} 1580 280 0 1 {name=l34 lab=vbn}
C {devices/pmos_lv.sym} 2080 -420 0 1 {name=MSON model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2100 -420 0 1 {name=l35 lab=pd}
C {lab_pin.sym} 2060 -470 0 1 {name=l36 lab=vdd}
C {lab_wire.sym} 2060 -380 0 1 {name=l37 lab=top_on}
C {sg13g2_pr/rppd.sym} 2060 -340 0 1 {name=RUON1 model=rppd spiceprefix=X w=0.5u l=58u b=0 m=1 body=vss}
C {lab_wire.sym} 2060 -300 0 1 {name=l38 lab=upper_on}
C {sg13g2_pr/rppd.sym} 2060 -260 0 1 {name=RUON2 model=rppd spiceprefix=X w=0.5u l=58u b=0 m=1 body=vss}
C {lab_wire.sym} 1860 -220 0 1 {name=l39 lab=sense_on}
C {sg13g2_pr/rppd.sym} 2060 -160 0 1 {name=RLON1 model=rppd spiceprefix=X w=0.5u l=58u b=0 m=1 body=vss}
C {lab_wire.sym} 2060 -120 0 1 {name=l40 lab=lower_on}
C {sg13g2_pr/rppd.sym} 2060 -80 0 1 {name=RLON2 model=rppd spiceprefix=X w=0.5u l=58u b=0 m=1 body=vss}
C {sg13g2_pr/cap_cmim.sym} 2150 -130 0 0 {name=CON model=cap_cmim spiceprefix=X w=4u l=4u m=1}
C {capa.sym} 2270 -150 0 0 {name=CWON m=1 value=10f}
C {devices/pmos_lv.sym} 1180 -700 0 0 {name=MDCM model=sg13_lv_pmos spiceprefix=X w=60u l=1u ng=12 m=1 as=12.9p ad=11.4p ps=75.16u pd=64.56u}
C {devices/pmos_lv.sym} 1540 -700 0 0 {name=MPU model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/pmos_lv.sym} 1180 -560 0 0 {name=MDREF model=sg13_lv_pmos spiceprefix=X w=60u l=1u ng=12 m=1 as=12.9p ad=11.4p ps=75.16u pd=64.56u}
C {lab_pin.sym} 1200 -610 0 0 {name=l41 lab=vdd}
C {lab_wire.sym} 960 -500 0 0 {name=l42 lab=mirror_cm}
C {capa.sym} 2380 -580 0 0 {name=CWCMFB m=1 value=40f}
