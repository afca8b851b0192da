v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plus side} -40 -300 0 0 0.3 0.3 {}
T {minus side} -40 50 0 0 0.3 0.3 {}
T {rin units, 1 kOhm} 40 -70 0 0 0.2 0.2 {}
T {rf units, 1 kOhm} 460 -70 0 0 0.2 0.2 {}
T {wire estimate} 315 -10 0 0 0.2 0.2 {}
T {rin units, 1 kOhm} 40 280 0 0 0.2 0.2 {}
T {rf units, 1 kOhm} 460 280 0 0 0.2 0.2 {}
T {wire estimate} 315 340 0 0 0.2 0.2 {}
T {one unit of 8 um x 30.55 um throughout, so the gain of two is set by count
unit size for a gain sigma of 0.065 %, which puts about 50 fF of its own on vxp and vxn} -40 450 0 0 0.25 0.25 {}
N -40 -100 30 -100 {lab=inp}
N 90 -100 150 -100 {lab=ip1}
N 210 -100 270 -100 {lab=vxp}
N 270 -100 300 -100 {lab=vxp}
N 300 -100 330 -100 {lab=vxp}
N 270 -160 270 -100 {lab=vxp}
N 300 -100 300 -60 {lab=vxp}
N 390 -100 450 -100 {lab=fp1}
N 510 -100 570 -100 {lab=fp2}
N 630 -100 690 -100 {lab=fp3}
N 750 -100 800 -100 {lab=von}
N -40 250 30 250 {lab=inn}
N 90 250 150 250 {lab=in1}
N 210 250 270 250 {lab=vxn}
N 270 250 300 250 {lab=vxn}
N 300 250 330 250 {lab=vxn}
N 270 190 270 250 {lab=vxn}
N 300 250 300 290 {lab=vxn}
N 390 250 450 250 {lab=fn1}
N 510 250 570 250 {lab=fn2}
N 630 250 690 250 {lab=fn3}
N 750 250 800 250 {lab=vop}
C {iopin.sym} 270 -160 3 0 {name=p1 lab=vxp}
C {iopin.sym} 270 190 3 0 {name=p2 lab=vxn}
C {iopin.sym} 800 250 0 0 {name=p3 lab=vop}
C {iopin.sym} 800 -100 0 0 {name=p4 lab=von}
C {iopin.sym} -40 -100 2 0 {name=p5 lab=inp}
C {iopin.sym} -40 250 2 0 {name=p6 lab=inn}
C {iopin.sym} 300 350 1 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 60 -100 3 0 {name=R1 model=rppd spiceprefix=X w=8u l=30.55u b=0 m=1 body=vss}
C {lab_wire.sym} 120 -100 0 0 {name=l1 lab=ip1}
C {sg13g2_pr/rppd.sym} 180 -100 3 0 {name=R2 model=rppd spiceprefix=X w=8u l=30.55u b=0 m=1 body=vss}
C {capa.sym} 300 -30 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} 300 0 3 0 {name=l2 lab=vss}
C {sg13g2_pr/rppd.sym} 360 -100 3 0 {name=R3 model=rppd spiceprefix=X w=8u l=30.55u b=0 m=1 body=vss}
C {lab_wire.sym} 420 -100 0 0 {name=l3 lab=fp1}
C {sg13g2_pr/rppd.sym} 480 -100 3 0 {name=R4 model=rppd spiceprefix=X w=8u l=30.55u b=0 m=1 body=vss}
C {lab_wire.sym} 540 -100 0 0 {name=l4 lab=fp2}
C {sg13g2_pr/rppd.sym} 600 -100 3 0 {name=R5 model=rppd spiceprefix=X w=8u l=30.55u b=0 m=1 body=vss}
C {lab_wire.sym} 660 -100 0 0 {name=l5 lab=fp3}
C {sg13g2_pr/rppd.sym} 720 -100 3 0 {name=R6 model=rppd spiceprefix=X w=8u l=30.55u b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 60 250 3 0 {name=R7 model=rppd spiceprefix=X w=8u l=30.55u b=0 m=1 body=vss}
C {lab_wire.sym} 120 250 0 0 {name=l6 lab=in1}
C {sg13g2_pr/rppd.sym} 180 250 3 0 {name=R8 model=rppd spiceprefix=X w=8u l=30.55u b=0 m=1 body=vss}
C {capa.sym} 300 320 0 0 {name=C2 m=1 value=20f}
C {sg13g2_pr/rppd.sym} 360 250 3 0 {name=R9 model=rppd spiceprefix=X w=8u l=30.55u b=0 m=1 body=vss}
C {lab_wire.sym} 420 250 0 0 {name=l7 lab=fn1}
C {sg13g2_pr/rppd.sym} 480 250 3 0 {name=R10 model=rppd spiceprefix=X w=8u l=30.55u b=0 m=1 body=vss}
C {lab_wire.sym} 540 250 0 0 {name=l8 lab=fn2}
C {sg13g2_pr/rppd.sym} 600 250 3 0 {name=R11 model=rppd spiceprefix=X w=8u l=30.55u b=0 m=1 body=vss}
C {lab_wire.sym} 660 250 0 0 {name=l9 lab=fn3}
C {sg13g2_pr/rppd.sym} 720 250 3 0 {name=R12 model=rppd spiceprefix=X w=8u l=30.55u b=0 m=1 body=vss}
