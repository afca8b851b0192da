v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -40 0 2 0 {name=p1 lab=in}
C {iopin.sym} 2520 0 0 0 {name=p2 lab=out}
C {iopin.sym} 500 60 1 0 {name=p3 lab=t4}
C {iopin.sym} 860 60 1 0 {name=p4 lab=t2}
C {iopin.sym} 1300 60 1 0 {name=p5 lab=t1}
C {iopin.sym} -40 200 2 0 {name=p6 lab=vss}
N -40 0 0 0 {lab=in}
C {sg13g2_pr/rppd.sym} 30 0 3 0 {name=R1 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 60 0 80 0 {}
C {sg13g2_pr/rppd.sym} 110 0 3 0 {name=R2 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 140 0 160 0 {}
C {sg13g2_pr/rppd.sym} 190 0 3 0 {name=R3 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 220 0 240 0 {}
C {sg13g2_pr/rppd.sym} 270 0 3 0 {name=R4 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 300 0 320 0 {}
C {sg13g2_pr/rppd.sym} 350 0 3 0 {name=R5 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 380 0 400 0 {}
C {sg13g2_pr/rppd.sym} 430 0 3 0 {name=R6 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 460 0 480 0 {}
N 480 0 520 0 {lab=t4}
N 500 0 500 60 {lab=t4}
T {6 units} 505 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 0 3 0 {name=R7 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 580 0 600 0 {}
C {sg13g2_pr/rppd.sym} 630 0 3 0 {name=R8 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 660 0 680 0 {}
C {sg13g2_pr/rppd.sym} 710 0 3 0 {name=R9 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 740 0 760 0 {}
C {sg13g2_pr/rppd.sym} 790 0 3 0 {name=R10 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 820 0 840 0 {}
N 840 0 880 0 {lab=t2}
N 860 0 860 60 {lab=t2}
T {10 units} 865 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 910 0 3 0 {name=R11 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 940 0 960 0 {}
C {sg13g2_pr/rppd.sym} 990 0 3 0 {name=R12 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 1020 0 1040 0 {}
C {sg13g2_pr/rppd.sym} 1070 0 3 0 {name=R13 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 1100 0 1120 0 {}
C {sg13g2_pr/rppd.sym} 1150 0 3 0 {name=R14 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 1180 0 1200 0 {}
C {sg13g2_pr/rppd.sym} 1230 0 3 0 {name=R15 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 1260 0 1280 0 {}
N 1280 0 1320 0 {lab=t1}
N 1300 0 1300 60 {lab=t1}
T {15 units} 1305 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 0 3 0 {name=R16 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 1380 0 1400 0 {}
C {sg13g2_pr/rppd.sym} 1430 0 3 0 {name=R17 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 1460 0 1480 0 {}
C {sg13g2_pr/rppd.sym} 1510 0 3 0 {name=R18 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 1540 0 1560 0 {}
C {sg13g2_pr/rppd.sym} 1590 0 3 0 {name=R19 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 1620 0 1640 0 {}
C {sg13g2_pr/rppd.sym} 1670 0 3 0 {name=R20 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 1700 0 1720 0 {}
C {sg13g2_pr/rppd.sym} 1750 0 3 0 {name=R21 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 1780 0 1800 0 {}
C {sg13g2_pr/rppd.sym} 1830 0 3 0 {name=R22 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 1860 0 1880 0 {}
C {sg13g2_pr/rppd.sym} 1910 0 3 0 {name=R23 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 1940 0 1960 0 {}
C {sg13g2_pr/rppd.sym} 1990 0 3 0 {name=R24 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 2020 0 2040 0 {}
C {sg13g2_pr/rppd.sym} 2070 0 3 0 {name=R25 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 2100 0 2120 0 {}
C {sg13g2_pr/rppd.sym} 2150 0 3 0 {name=R26 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 2180 0 2200 0 {}
C {sg13g2_pr/rppd.sym} 2230 0 3 0 {name=R27 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 2260 0 2280 0 {}
C {sg13g2_pr/rppd.sym} 2310 0 3 0 {name=R28 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 2340 0 2360 0 {}
C {sg13g2_pr/rppd.sym} 2390 0 3 0 {name=R29 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 2420 0 2440 0 {}
C {sg13g2_pr/rppd.sym} 2470 0 3 0 {name=R30 model=rppd spiceprefix=X w=5u l=5.511u b=0 m=1 body=vss}
N 2500 0 2520 0 {lab=out}
T {30 identical rppd units of 5 um x 5.511 um (300 Ohm), so each gain is set by a count of units
taps at 6, 10 and 15 units from the input for gains of four, two and one
typed out by xschem/ladder.py} 0 260 0 0 0.25 0.25 {}
