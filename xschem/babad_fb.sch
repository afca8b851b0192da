v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 820 -160 3 0 {name=p1 lab=vxp}
C {iopin.sym} 820 290 3 0 {name=p2 lab=vxn}
C {iopin.sym} 2440 350 0 0 {name=p3 lab=vop}
C {iopin.sym} 2440 -100 0 0 {name=p4 lab=von}
C {iopin.sym} -40 -100 2 0 {name=p5 lab=inp}
C {iopin.sym} -40 350 2 0 {name=p6 lab=inn}
C {iopin.sym} -40 600 2 0 {name=p7 lab=vss}
T {plus side} -40 -300 0 0 0.3 0.3 {}
T {rin, 10 units} 40 -160 0 0 0.2 0.2 {}
T {rf, 20 units} 880 -160 0 0 0.2 0.2 {}
N -40 -100 0 -100 {lab=inp}
C {sg13g2_pr/rppd.sym} 30 -100 3 0 {name=R1 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 60 -100 80 -100 {}
C {sg13g2_pr/rppd.sym} 110 -100 3 0 {name=R2 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 140 -100 160 -100 {}
C {sg13g2_pr/rppd.sym} 190 -100 3 0 {name=R3 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 220 -100 240 -100 {}
C {sg13g2_pr/rppd.sym} 270 -100 3 0 {name=R4 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 300 -100 320 -100 {}
C {sg13g2_pr/rppd.sym} 350 -100 3 0 {name=R5 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 380 -100 400 -100 {}
C {sg13g2_pr/rppd.sym} 430 -100 3 0 {name=R6 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 460 -100 480 -100 {}
C {sg13g2_pr/rppd.sym} 510 -100 3 0 {name=R7 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 540 -100 560 -100 {}
C {sg13g2_pr/rppd.sym} 590 -100 3 0 {name=R8 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 620 -100 640 -100 {}
C {sg13g2_pr/rppd.sym} 670 -100 3 0 {name=R9 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 700 -100 720 -100 {}
C {sg13g2_pr/rppd.sym} 750 -100 3 0 {name=R10 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 780 -100 800 -100 {}
N 800 -100 840 -100 {lab=vxp}
N 820 -100 820 -160 {lab=vxp}
N 820 -100 820 -70 {lab=vxp}
C {capa.sym} 820 -40 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} 820 -10 3 0 {name=l1 lab=vss}
T {wire estimate} 835 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 870 -100 3 0 {name=R11 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 900 -100 920 -100 {}
C {sg13g2_pr/rppd.sym} 950 -100 3 0 {name=R12 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 980 -100 1000 -100 {}
C {sg13g2_pr/rppd.sym} 1030 -100 3 0 {name=R13 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1060 -100 1080 -100 {}
C {sg13g2_pr/rppd.sym} 1110 -100 3 0 {name=R14 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1140 -100 1160 -100 {}
C {sg13g2_pr/rppd.sym} 1190 -100 3 0 {name=R15 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1220 -100 1240 -100 {}
C {sg13g2_pr/rppd.sym} 1270 -100 3 0 {name=R16 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1300 -100 1320 -100 {}
C {sg13g2_pr/rppd.sym} 1350 -100 3 0 {name=R17 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1380 -100 1400 -100 {}
C {sg13g2_pr/rppd.sym} 1430 -100 3 0 {name=R18 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1460 -100 1480 -100 {}
C {sg13g2_pr/rppd.sym} 1510 -100 3 0 {name=R19 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1540 -100 1560 -100 {}
C {sg13g2_pr/rppd.sym} 1590 -100 3 0 {name=R20 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1620 -100 1640 -100 {}
C {sg13g2_pr/rppd.sym} 1670 -100 3 0 {name=R21 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1700 -100 1720 -100 {}
C {sg13g2_pr/rppd.sym} 1750 -100 3 0 {name=R22 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1780 -100 1800 -100 {}
C {sg13g2_pr/rppd.sym} 1830 -100 3 0 {name=R23 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1860 -100 1880 -100 {}
C {sg13g2_pr/rppd.sym} 1910 -100 3 0 {name=R24 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1940 -100 1960 -100 {}
C {sg13g2_pr/rppd.sym} 1990 -100 3 0 {name=R25 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 2020 -100 2040 -100 {}
C {sg13g2_pr/rppd.sym} 2070 -100 3 0 {name=R26 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 2100 -100 2120 -100 {}
C {sg13g2_pr/rppd.sym} 2150 -100 3 0 {name=R27 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 2180 -100 2200 -100 {}
C {sg13g2_pr/rppd.sym} 2230 -100 3 0 {name=R28 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 2260 -100 2280 -100 {}
C {sg13g2_pr/rppd.sym} 2310 -100 3 0 {name=R29 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 2340 -100 2360 -100 {}
C {sg13g2_pr/rppd.sym} 2390 -100 3 0 {name=R30 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 2420 -100 2440 -100 {lab=von}
T {minus side} -40 150 0 0 0.3 0.3 {}
T {rin, 10 units} 40 290 0 0 0.2 0.2 {}
T {rf, 20 units} 880 290 0 0 0.2 0.2 {}
N -40 350 0 350 {lab=inn}
C {sg13g2_pr/rppd.sym} 30 350 3 0 {name=R31 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 60 350 80 350 {}
C {sg13g2_pr/rppd.sym} 110 350 3 0 {name=R32 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 140 350 160 350 {}
C {sg13g2_pr/rppd.sym} 190 350 3 0 {name=R33 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 220 350 240 350 {}
C {sg13g2_pr/rppd.sym} 270 350 3 0 {name=R34 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 300 350 320 350 {}
C {sg13g2_pr/rppd.sym} 350 350 3 0 {name=R35 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 380 350 400 350 {}
C {sg13g2_pr/rppd.sym} 430 350 3 0 {name=R36 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 460 350 480 350 {}
C {sg13g2_pr/rppd.sym} 510 350 3 0 {name=R37 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 540 350 560 350 {}
C {sg13g2_pr/rppd.sym} 590 350 3 0 {name=R38 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 620 350 640 350 {}
C {sg13g2_pr/rppd.sym} 670 350 3 0 {name=R39 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 700 350 720 350 {}
C {sg13g2_pr/rppd.sym} 750 350 3 0 {name=R40 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 780 350 800 350 {}
N 800 350 840 350 {lab=vxn}
N 820 350 820 290 {lab=vxn}
N 820 350 820 380 {lab=vxn}
C {capa.sym} 820 410 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} 820 440 3 0 {name=l2 lab=vss}
T {wire estimate} 835 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 870 350 3 0 {name=R41 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 900 350 920 350 {}
C {sg13g2_pr/rppd.sym} 950 350 3 0 {name=R42 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 980 350 1000 350 {}
C {sg13g2_pr/rppd.sym} 1030 350 3 0 {name=R43 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1060 350 1080 350 {}
C {sg13g2_pr/rppd.sym} 1110 350 3 0 {name=R44 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1140 350 1160 350 {}
C {sg13g2_pr/rppd.sym} 1190 350 3 0 {name=R45 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1220 350 1240 350 {}
C {sg13g2_pr/rppd.sym} 1270 350 3 0 {name=R46 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1300 350 1320 350 {}
C {sg13g2_pr/rppd.sym} 1350 350 3 0 {name=R47 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1380 350 1400 350 {}
C {sg13g2_pr/rppd.sym} 1430 350 3 0 {name=R48 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1460 350 1480 350 {}
C {sg13g2_pr/rppd.sym} 1510 350 3 0 {name=R49 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1540 350 1560 350 {}
C {sg13g2_pr/rppd.sym} 1590 350 3 0 {name=R50 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1620 350 1640 350 {}
C {sg13g2_pr/rppd.sym} 1670 350 3 0 {name=R51 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1700 350 1720 350 {}
C {sg13g2_pr/rppd.sym} 1750 350 3 0 {name=R52 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1780 350 1800 350 {}
C {sg13g2_pr/rppd.sym} 1830 350 3 0 {name=R53 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1860 350 1880 350 {}
C {sg13g2_pr/rppd.sym} 1910 350 3 0 {name=R54 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 1940 350 1960 350 {}
C {sg13g2_pr/rppd.sym} 1990 350 3 0 {name=R55 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 2020 350 2040 350 {}
C {sg13g2_pr/rppd.sym} 2070 350 3 0 {name=R56 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 2100 350 2120 350 {}
C {sg13g2_pr/rppd.sym} 2150 350 3 0 {name=R57 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 2180 350 2200 350 {}
C {sg13g2_pr/rppd.sym} 2230 350 3 0 {name=R58 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 2260 350 2280 350 {}
C {sg13g2_pr/rppd.sym} 2310 350 3 0 {name=R59 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 2340 350 2360 350 {}
C {sg13g2_pr/rppd.sym} 2390 350 3 0 {name=R60 model=rppd spiceprefix=X w=8u l=8.975u b=0 m=1 body=vss}
N 2420 350 2440 350 {lab=vop}
T {30 identical units of 8 um x 8.975 um (300 Ohm) per side, so the gain is set by count
taps for gains of four and one will fall at 6 and 15 units from the input pin
typed out by xschem/ladder.py} -40 660 0 0 0.25 0.25 {}
