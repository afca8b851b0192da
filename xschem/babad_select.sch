v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {select restore} 180 -560 0 0 0.3 0.3 {}
T {pass, gate at vdd} -130 -110 0 0 0.2 0.2 {}
T {weak keeper
lifts sela to vdd} -30 -156 0 1 0.2 0.2 {}
T {weak and long
sets the trip point low} 230 -16 0 0 0.2 0.2 {}
T {sets the trip point
below sela's high level} 230 144 0 0 0.2 0.2 {}
T {selr driver, small
for leakage} 510 -16 0 0 0.2 0.2 {}
T {selr driver, small
for leakage} 510 144 0 0 0.2 0.2 {}
T {selb driver, 0.35 pF
in 8 ns at ss} 750 -16 0 0 0.2 0.2 {}
T {selb driver, 0.35 pF
in 8 ns at ss} 750 144 0 0 0.2 0.2 {}
N -300 -500 -20 -500 {lab=vdd}
N -20 -500 480 -500 {lab=vdd}
N 480 -500 720 -500 {lab=vdd}
N -300 400 200 400 {lab=vss}
N 200 400 480 400 {lab=vss}
N 480 400 720 400 {lab=vss}
N -260 -120 -160 -120 {lab=sel}
N -160 -120 -160 -70 {lab=sel}
N -160 -40 -80 -40 {lab=vss}
N -160 -10 -160 20 {lab=sela}
N -160 20 -20 20 {lab=sela}
N -20 20 160 20 {lab=sela}
N -20 -500 -20 -230 {lab=vdd}
N -20 -200 -20 -230 {lab=vdd}
N -20 -170 -20 20 {lab=sela}
N 20 -200 360 -200 {lab=sely}
N 360 -200 360 20 {lab=sely}
N 200 -90 200 -110 {lab=vdd}
N 200 -60 200 -90 {lab=vdd}
N 160 -60 160 20 {lab=sela}
N 160 20 160 100 {lab=sela}
N 200 -30 200 20 {lab=sely}
N 200 20 200 70 {lab=sely}
N 200 100 200 130 {lab=vss}
N 200 130 200 400 {lab=vss}
N 200 20 360 20 {lab=sely}
N 360 20 440 20 {lab=sely}
N 480 -500 480 -90 {lab=vdd}
N 480 -60 480 -90 {lab=vdd}
N 440 -60 440 20 {lab=sely}
N 440 20 440 100 {lab=sely}
N 480 -30 480 20 {lab=selr}
N 480 20 480 70 {lab=selr}
N 480 100 480 130 {lab=vss}
N 480 130 480 400 {lab=vss}
N 480 20 600 20 {lab=selr}
N 600 20 680 20 {lab=selr}
N 600 20 600 240 {lab=selr}
N 720 -500 720 -90 {lab=vdd}
N 720 -60 720 -90 {lab=vdd}
N 680 -60 680 20 {lab=selr}
N 680 20 680 100 {lab=selr}
N 720 -30 720 20 {lab=selb}
N 720 20 720 70 {lab=selb}
N 720 100 720 130 {lab=vss}
N 720 130 720 400 {lab=vss}
N 720 20 820 20 {lab=selb}
C {iopin.sym} -300 -500 2 0 {name=p1 lab=vdd}
C {iopin.sym} -300 400 2 0 {name=p2 lab=vss}
C {ipin.sym} -260 -120 0 0 {name=p3 lab=sel}
C {opin.sym} 600 240 1 0 {name=p4 lab=selr}
C {opin.sym} 820 20 0 0 {name=p5 lab=selb}
C {devices/nmos_lv.sym} -180 -40 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -200 -40 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -80 -40 0 1 {name=l2 lab=vss}
C {lab_wire.sym} -90 20 0 0 {name=l3 lab=sela}
C {devices/pmos_lv.sym} 0 -200 0 1 {name=M2 model=sg13_lv_pmos spiceprefix=X w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/pmos_lv.sym} 180 -60 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.26u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 200 -110 0 0 {name=l4 lab=vdd}
C {devices/nmos_lv.sym} 180 100 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 360 -100 0 1 {name=l5 lab=sely}
C {devices/pmos_lv.sym} 460 -60 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.26u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/nmos_lv.sym} 460 100 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/pmos_lv.sym} 700 -60 0 0 {name=M8 model=sg13_lv_pmos spiceprefix=X w=1u l=0.26u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/nmos_lv.sym} 700 100 0 0 {name=M7 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {sel may sit at 1.08 V under a vdd of 1.32 V, so it reaches only the source of M1, and M2 lifts sela to vdd once M3 has switched
every device is sized for its off-current at ff and 125 C, about 12 nA a restorer, so the NMOS stay short (a longer NMOS has the lower threshold here) and the PMOS are 0.26 um} -260 460 0 0 0.25 0.25 {}
