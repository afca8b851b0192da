v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -700 2 0 {name=p1 lab=vdd}
C {iopin.sym} -700 900 2 0 {name=p2 lab=vss}
C {iopin.sym} 1000 -120 0 0 {name=p3 lab=vxp}
C {iopin.sym} 1000 520 0 0 {name=p4 lab=vxn}
C {iopin.sym} 1000 740 0 0 {name=p5 lab=vop}
C {iopin.sym} 1000 -340 0 0 {name=p6 lab=von}
C {iopin.sym} -700 -340 2 0 {name=p7 lab=inp}
C {iopin.sym} -700 740 2 0 {name=p8 lab=inn}
C {ipin.sym} -700 360 0 0 {name=p9 lab=sel1}
C {ipin.sym} -700 160 0 0 {name=p10 lab=sel2}
C {ipin.sym} -700 -40 0 0 {name=p11 lab=sel4}
N -700 -700 -620 -700 {lab=vdd}
C {lab_pin.sym} -620 -700 2 0 {name=l1 lab=vdd}
N -700 900 -620 900 {lab=vss}
C {lab_pin.sym} -620 900 2 0 {name=l2 lab=vss}
T {plus side} -500 -460 0 0 0.3 0.3 {}
T {minus side} -500 840 0 0 0.3 0.3 {}
T {select restore} -500 -80 0 0 0.3 0.3 {}
T {gain one only} 560 200 0 0 0.3 0.3 {}
C {babad_ladder.sym} -400 -300 0 0 {name=XLP}
N -700 -340 -500 -340 {lab=inp}
C {lab_pin.sym} -500 -260 0 0 {name=l3 lab=vss}
N -300 -340 1000 -340 {lab=von}
N -300 -280 -180 -280 {lab=tp1}
N -180 -280 -180 -210 {lab=tp1}
N -300 -300 20 -300 {lab=tp2}
N 20 -300 20 -210 {lab=tp2}
N -300 -320 220 -320 {lab=tp4}
N 220 -320 220 -210 {lab=tp4}
C {devices/pmos_lv.sym} -200 -180 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=10u l=0.13u ng=2 m=1 as=3.8p ad=1.9p ps=21.52u pd=10.76u}
C {lab_pin.sym} -220 -180 0 0 {name=l4 lab=selb1}
N -180 -180 -150 -180 {lab=vdd}
C {lab_pin.sym} -150 -180 2 0 {name=l5 lab=vdd}
C {devices/pmos_lv.sym} 0 -180 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=100u l=0.13u ng=20 m=1 as=20.9p ad=19p ps=118.36u pd=107.6u}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=selb2}
N 20 -180 50 -180 {lab=vdd}
C {lab_pin.sym} 50 -180 2 0 {name=l7 lab=vdd}
C {devices/pmos_lv.sym} 200 -180 0 0 {name=MP4 model=sg13_lv_pmos spiceprefix=X w=10u l=0.13u ng=2 m=1 as=3.8p ad=1.9p ps=21.52u pd=10.76u}
C {lab_pin.sym} 180 -180 0 0 {name=l8 lab=selb4}
N 220 -180 250 -180 {lab=vdd}
C {lab_pin.sym} 250 -180 2 0 {name=l9 lab=vdd}
N -180 -150 -180 -120 {lab=vxp}
N 20 -150 20 -120 {lab=vxp}
N 220 -150 220 -120 {lab=vxp}
N -180 -120 1000 -120 {lab=vxp}
C {capa.sym} 360 -90 0 0 {name=C1 m=1 value=25f}
C {lab_pin.sym} 360 -60 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -230 0 0 {name=CFP model=cap_cmim spiceprefix=X w=7.3u l=7.3u m=1}
N 500 -340 500 -260 {lab=von}
N 500 -200 500 -120 {lab=vxp}
C {babad_ladder.sym} -400 700 2 1 {name=XLN}
N -700 740 -500 740 {lab=inn}
C {lab_pin.sym} -500 660 0 0 {name=l13 lab=vss}
N -300 740 1000 740 {lab=vop}
N -300 680 -180 680 {lab=tn1}
N -180 680 -180 610 {lab=tn1}
N -300 700 20 700 {lab=tn2}
N 20 700 20 610 {lab=tn2}
N -300 720 220 720 {lab=tn4}
N 220 720 220 610 {lab=tn4}
C {devices/pmos_lv.sym} -200 580 2 1 {name=MN1 model=sg13_lv_pmos spiceprefix=X w=10u l=0.13u ng=2 m=1 as=3.8p ad=1.9p ps=21.52u pd=10.76u}
C {lab_pin.sym} -220 580 0 0 {name=l14 lab=selb1}
N -180 580 -150 580 {lab=vdd}
C {lab_pin.sym} -150 580 2 0 {name=l15 lab=vdd}
C {devices/pmos_lv.sym} 0 580 2 1 {name=MN2 model=sg13_lv_pmos spiceprefix=X w=100u l=0.13u ng=20 m=1 as=20.9p ad=19p ps=118.36u pd=107.6u}
C {lab_pin.sym} -20 580 0 0 {name=l16 lab=selb2}
N 20 580 50 580 {lab=vdd}
C {lab_pin.sym} 50 580 2 0 {name=l17 lab=vdd}
C {devices/pmos_lv.sym} 200 580 2 1 {name=MN4 model=sg13_lv_pmos spiceprefix=X w=10u l=0.13u ng=2 m=1 as=3.8p ad=1.9p ps=21.52u pd=10.76u}
C {lab_pin.sym} 180 580 0 0 {name=l18 lab=selb4}
N 220 580 250 580 {lab=vdd}
C {lab_pin.sym} 250 580 2 0 {name=l19 lab=vdd}
N -180 550 -180 520 {lab=vxn}
N 20 550 20 520 {lab=vxn}
N 220 550 220 520 {lab=vxn}
N -180 520 1000 520 {lab=vxn}
C {capa.sym} 360 490 2 1 {name=C2 m=1 value=25f}
C {lab_pin.sym} 360 460 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 630 2 1 {name=CFN model=cap_cmim spiceprefix=X w=7.3u l=7.3u m=1}
N 500 740 500 660 {lab=vop}
N 500 600 500 520 {lab=vxn}
N 700 -120 700 -70 {lab=vxp}
C {devices/pmos_lv.sym} 680 -40 0 0 {name=MSP model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=0.76p ad=1.52p ps=4.76u pd=9.52u}
C {lab_pin.sym} 660 -40 0 0 {name=l11 lab=selb1}
N 700 -40 730 -40 {lab=vdd}
C {lab_pin.sym} 730 -40 2 0 {name=l12 lab=vdd}
N 700 -10 700 10 {lab=branch_p}
N 700 10 700 30 {lab=branch_p}
N 700 10 880 10 {lab=branch_p}
C {lab_wire.sym} 780 10 0 0 {name=l31 lab=branch_p}
C {devices/nmos_lv.sym} 860 40 0 0 {name=MZP model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 840 40 0 0 {name=l32 lab=selb1}
C {lab_pin.sym} 880 70 0 0 {name=l33 lab=vss}
N 880 40 910 40 {lab=vss}
C {lab_pin.sym} 910 40 2 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 700 60 0 0 {name=RCP model=rppd spiceprefix=X w=1u l=22.96u b=0 m=1 body=vss}
N 700 90 700 310 {lab=middle}
C {lab_wire.sym} 700 200 0 1 {name=l35 lab=middle}
C {sg13g2_pr/rppd.sym} 700 340 2 1 {name=RCN model=rppd spiceprefix=X w=1u l=22.96u b=0 m=1 body=vss}
N 700 370 700 390 {lab=branch_n}
N 700 390 700 410 {lab=branch_n}
N 700 390 880 390 {lab=branch_n}
C {lab_wire.sym} 780 390 0 0 {name=l39 lab=branch_n}
C {devices/nmos_lv.sym} 860 360 2 1 {name=MZN model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 840 360 0 0 {name=l40 lab=selb1}
C {lab_pin.sym} 880 330 0 0 {name=l41 lab=vss}
N 880 360 910 360 {lab=vss}
C {lab_pin.sym} 910 360 2 0 {name=l42 lab=vss}
C {devices/pmos_lv.sym} 680 440 2 1 {name=MSN model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=0.76p ad=1.52p ps=4.76u pd=9.52u}
C {lab_pin.sym} 660 440 0 0 {name=l37 lab=selb1}
N 700 440 730 440 {lab=vdd}
C {lab_pin.sym} 730 440 2 0 {name=l38 lab=vdd}
N 700 470 700 520 {lab=vxn}
T {series switch, 4 um} 740 -80 0 0 0.2 0.2 {}
T {6 kOhm a side} 600 70 0 0 0.2 0.2 {}
T {holds the branch at vss
off gain one, 1 um} 930 70 0 0 0.2 0.2 {}
C {babad_select.sym} -300 -20 0 0 {name=XS4}
N -700 -40 -400 -40 {lab=sel4}
C {lab_pin.sym} -300 -100 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -300 60 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -200 0 2 0 {name=l23 lab=selb4}
C {babad_select.sym} -300 180 0 0 {name=XS2}
N -700 160 -400 160 {lab=sel2}
C {lab_pin.sym} -300 100 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} -300 260 0 0 {name=l25 lab=vss}
C {lab_pin.sym} -200 200 2 0 {name=l26 lab=selb2}
C {babad_select.sym} -300 380 0 0 {name=XS1}
N -700 360 -400 360 {lab=sel1}
C {lab_pin.sym} -300 300 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -300 460 0 0 {name=l28 lab=vss}
C {lab_pin.sym} -200 400 2 0 {name=l30 lab=selb1}
T {gain two, 100 um
230 Ohm at ss 125 C} 60 -250 0 0 0.2 0.2 {}
T {gains one and four, 10 um
little off capacitance on vxp} -170 -250 0 0 0.2 0.2 {}
T {wire estimate
taps and gates} 375 -100 0 0 0.2 0.2 {}
T {80 fF lead across rf, +3 deg} 515 -250 0 0 0.2 0.2 {}
T {wire estimate
taps and gates} 375 480 0 0 0.2 0.2 {}
T {the pass devices are PMOS alone because an NMOS at 0.7 V under a 1.08 V gate is nearly off at ss and only adds capacitance
only the selected device conducts, and it carries the OTA's gate current alone, so the gain is the ratio of unit counts
at gain one the switched resistor across the inputs takes the feedback factor from 1/2 to 0.36 at every frequency, so no doublet slows the settling
off gain one the branch is held at vss, so that no node of it floats} -700 960 0 0 0.25 0.25 {}
