v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pd restore} 180 -560 0 0 0.3 0.3 {}
T {start-up} 960 -560 0 0 0.3 0.3 {}
T {beta multiplier} 1500 -560 0 0 0.3 0.3 {}
T {vbn line} 2180 -560 0 0 0.3 0.3 {}
T {pass, gate at vdd} -130 -110 0 0 0.2 0.2 {}
T {weak keeper
lifts pda to vdd} -30 -156 0 1 0.2 0.2 {}
T {weak, trip point
near 0.47 V} 230 -16 0 0 0.2 0.2 {}
T {strong, trip point
near 0.47 V} 230 144 0 0 0.2 0.2 {}
T {pdr driver
0.2 pF} 510 -16 0 0 0.2 0.2 {}
T {pdr driver
0.2 pF} 510 144 0 0 0.2 0.2 {}
T {pdb driver
0.2 pF} 750 -16 0 0 0.2 0.2 {}
T {pdb driver
0.2 pF} 750 144 0 0 0.2 0.2 {}
T {injector, short} 890 -176 0 1 0.2 0.2 {}
T {clamp, short
small for leakage} 1050 84 0 0 0.2 0.2 {}
T {short, off in power-down} 1170 -376 0 0 0.2 0.2 {}
T {weak, always on
M21 overrides it} 1170 -256 0 0 0.2 0.2 {}
T {detector, 1/8 of M9} 1190 -80 0 0 0.2 0.2 {}
T {clamp, short
small for leakage} 1350 44 0 0 0.2 0.2 {}
T {1:1 mirror of M17} 1450 -376 0 1 0.2 0.2 {}
T {short, off
in power-down} 1450 -256 0 1 0.2 0.2 {}
T {quarter of M14, sets vcas} 1490 -116 0 0 0.2 0.2 {}
T {gm/ID 27, 10 uA} 1490 4 0 0 0.2 0.2 {}
T {footer, same drop
as M12} 1490 224 0 0 0.2 0.2 {}
T {vbp diode, 0.5 uA/um
10 uA} 1790 -376 0 0 0.2 0.2 {}
T {holds M10 drain
near vnc + 50 mV} 1790 -116 0 0 0.2 0.2 {}
T {8 x M9, 10 uA} 1790 4 0 0 0.2 0.2 {}
T {6.5 kOhm
sets gm of M9} 1725 50 0 1 0.2 0.2 {}
T {footer, same drop
as M11} 1790 224 0 0 0.2 0.2 {}
T {clamp, short
small for leakage} 1990 -376 0 0 0.2 0.2 {}
T {wire estimate} 2075 -240 0 0 0.2 0.2 {}
T {3.2 x M17, width trimmed
for 2.0 uA/um} 2230 -376 0 0 0.2 0.2 {}
T {short, off in power-down} 2230 -256 0 0 0.2 0.2 {}
T {vbn diode, 33 uA
22 uA at slow_cold} 2230 -56 0 0 0.2 0.2 {}
T {clamp, short
small for leakage} 2390 -56 0 0 0.2 0.2 {}
T {wire estimate} 2495 -110 0 0 0.2 0.2 {}
T {M10 is 8 x M9 and R1 takes the difference of their gate-source voltages, with M15 and M17 forcing equal currents
gm of M9 is ln(8) / R1 in weak inversion, in this moderate inversion gm9 R1 is 1.76 at typical and stays within 7 % at every corner
M14 holds the drain of M10 near vnc, because the long NMOS of this kit has enough output conductance to move the current with vdd
pd may sit at 1.08 V under a vdd of 1.32 V, so it reaches only the source of M1, and M2 lifts pda to vdd once M3 has switched
M22 keeps sup high while the core carries no current, so M20 pulls vbp down
once M9 conducts, M21 pulls sup low and the injector is off, so the zero-current state is no operating point of the cell} -260 460 0 0 0.25 0.25 {}
N -300 -500 -20 -500 {lab=vdd}
N -20 -500 480 -500 {lab=vdd}
N 480 -500 720 -500 {lab=vdd}
N 720 -500 1140 -500 {lab=vdd}
N 1140 -500 1460 -500 {lab=vdd}
N 1460 -500 1760 -500 {lab=vdd}
N 1760 -500 1960 -500 {lab=vdd}
N 1960 -500 2200 -500 {lab=vdd}
N -300 400 200 400 {lab=vss}
N 200 400 480 400 {lab=vss}
N 480 400 720 400 {lab=vss}
N 720 400 900 400 {lab=vss}
N 900 400 1020 400 {lab=vss}
N 1020 400 1140 400 {lab=vss}
N 1140 400 1320 400 {lab=vss}
N 1320 400 1460 400 {lab=vss}
N 1460 400 1760 400 {lab=vss}
N 1760 400 2060 400 {lab=vss}
N 2060 400 2200 400 {lab=vss}
N 2200 400 2360 400 {lab=vss}
N 2360 400 2480 400 {lab=vss}
N -260 -120 -160 -120 {lab=pd}
N -160 -120 -160 -70 {lab=pd}
N -160 -40 -80 -40 {lab=vss}
N -160 -10 -160 20 {lab=pda}
N -160 20 -20 20 {lab=pda}
N -20 20 160 20 {lab=pda}
N -20 -500 -20 -230 {lab=vdd}
N -20 -200 -20 -230 {lab=vdd}
N -20 -170 -20 20 {lab=pda}
N 20 -200 360 -200 {lab=pdy}
N 360 -200 360 20 {lab=pdy}
N 200 -90 200 -110 {lab=vdd}
N 200 -60 200 -90 {lab=vdd}
N 160 -60 160 20 {lab=pda}
N 160 20 160 100 {lab=pda}
N 200 -30 200 20 {lab=pdy}
N 200 20 200 70 {lab=pdy}
N 200 100 200 130 {lab=vss}
N 200 130 200 400 {lab=vss}
N 200 20 360 20 {lab=pdy}
N 360 20 440 20 {lab=pdy}
N 480 -500 480 -90 {lab=vdd}
N 480 -60 480 -90 {lab=vdd}
N 440 -60 440 20 {lab=pdy}
N 440 20 440 100 {lab=pdy}
N 480 -30 480 20 {lab=pdr}
N 480 20 480 70 {lab=pdr}
N 480 100 480 130 {lab=vss}
N 480 130 480 400 {lab=vss}
N 480 20 600 20 {lab=pdr}
N 600 20 680 20 {lab=pdr}
N 600 20 600 240 {lab=pdr}
N 720 -500 720 -90 {lab=vdd}
N 720 -60 720 -90 {lab=vdd}
N 680 -60 680 20 {lab=pdr}
N 680 20 680 100 {lab=pdr}
N 720 -30 720 20 {lab=pdb}
N 720 20 720 70 {lab=pdb}
N 720 100 720 130 {lab=vss}
N 720 130 720 400 {lab=vss}
N 720 20 820 20 {lab=pdb}
N 900 -250 900 -270 {lab=vbp}
N 900 -220 900 -190 {lab=vss}
N 900 -190 900 400 {lab=vss}
N 940 -220 1020 -220 {lab=sup}
N 1020 -220 1140 -220 {lab=sup}
N 1020 -220 1020 10 {lab=sup}
N 1020 40 1020 70 {lab=vss}
N 1020 70 1020 400 {lab=vss}
N 1140 -500 1140 -450 {lab=vdd}
N 1140 -420 1140 -450 {lab=vdd}
N 1140 -390 1140 -330 {lab=sen}
N 1140 -300 1220 -300 {lab=vdd}
N 1140 -270 1140 -220 {lab=sup}
N 1140 -220 1140 -130 {lab=sup}
N 1140 -100 1140 -70 {lab=vss}
N 1140 -70 1140 400 {lab=vss}
N 1180 -100 1320 -100 {lab=vnc}
N 1320 -100 1420 -100 {lab=vnc}
N 1320 -100 1320 -30 {lab=vnc}
N 1320 0 1320 30 {lab=vss}
N 1320 30 1320 400 {lab=vss}
N 1460 -500 1460 -450 {lab=vdd}
N 1460 -420 1460 -450 {lab=vdd}
N 1460 -390 1460 -330 {lab=nd15}
N 1460 -300 1380 -300 {lab=vdd}
N 1460 -270 1460 -250 {lab=vcas}
N 1460 -250 1460 -220 {lab=vcas}
N 1460 -220 1460 -190 {lab=vcas}
N 1420 -160 1420 -220 {lab=vcas}
N 1420 -220 1460 -220 {lab=vcas}
N 1460 -250 1720 -250 {lab=vcas}
N 1720 -250 1720 -160 {lab=vcas}
N 1460 -160 1540 -160 {lab=vss}
N 1460 -130 1460 -100 {lab=vnc}
N 1460 -100 1460 -80 {lab=vnc}
N 1460 -80 1460 -70 {lab=vnc}
N 1420 -40 1420 -100 {lab=vnc}
N 1420 -100 1460 -100 {lab=vnc}
N 1460 -80 1720 -80 {lab=vnc}
N 1720 -80 1720 -40 {lab=vnc}
N 1460 -40 1540 -40 {lab=vss}
N 1460 -10 1460 150 {lab=ns1}
N 1460 180 1460 210 {lab=vss}
N 1460 210 1460 400 {lab=vss}
N 1500 -420 1720 -420 {lab=vbp}
N 1760 -500 1760 -450 {lab=vdd}
N 1760 -420 1760 -450 {lab=vdd}
N 1720 -420 1720 -370 {lab=vbp}
N 1720 -370 1760 -370 {lab=vbp}
N 1760 -390 1760 -370 {lab=vbp}
N 1760 -370 1760 -340 {lab=vbp}
N 1760 -340 1760 -190 {lab=vbp}
N 1760 -160 1840 -160 {lab=vss}
N 1760 -130 1760 -70 {lab=ncas}
N 1760 -40 1840 -40 {lab=vss}
N 1760 -10 1760 30 {lab=ns2}
N 1760 90 1760 150 {lab=ns3}
N 1760 180 1760 210 {lab=vss}
N 1760 210 1760 400 {lab=vss}
N 1960 -500 1960 -450 {lab=vdd}
N 1960 -420 1960 -450 {lab=vdd}
N 1960 -390 1960 -340 {lab=vbp}
N 1760 -340 1960 -340 {lab=vbp}
N 1960 -340 2060 -340 {lab=vbp}
N 2060 -340 2110 -340 {lab=vbp}
N 2110 -340 2160 -340 {lab=vbp}
N 2060 -340 2060 -310 {lab=vbp}
N 2060 -250 2060 400 {lab=vss}
N 2110 -340 2110 -400 {lab=vbp}
N 2160 -340 2160 -420 {lab=vbp}
N 2200 -500 2200 -450 {lab=vdd}
N 2200 -420 2200 -450 {lab=vdd}
N 2200 -390 2200 -330 {lab=nd25}
N 2200 -300 2280 -300 {lab=vss}
N 2200 -270 2200 -200 {lab=vbn}
N 2200 -200 2200 -160 {lab=vbn}
N 2200 -160 2200 -130 {lab=vbn}
N 2160 -100 2160 -160 {lab=vbn}
N 2160 -160 2200 -160 {lab=vbn}
N 2200 -100 2200 -70 {lab=vss}
N 2200 -70 2200 400 {lab=vss}
N 2200 -200 2360 -200 {lab=vbn}
N 2360 -200 2480 -200 {lab=vbn}
N 2480 -200 2560 -200 {lab=vbn}
N 2360 -200 2360 -130 {lab=vbn}
N 2360 -100 2360 -70 {lab=vss}
N 2360 -70 2360 400 {lab=vss}
N 2480 -200 2480 -180 {lab=vbn}
N 2480 -120 2480 400 {lab=vss}
C {iopin.sym} -300 -500 2 0 {name=p1 lab=vdd}
C {iopin.sym} -300 400 2 0 {name=p2 lab=vss}
C {ipin.sym} -260 -120 0 0 {name=p3 lab=pd}
C {opin.sym} 600 240 1 0 {name=p4 lab=pdr}
C {opin.sym} 820 20 0 0 {name=p5 lab=pdb}
C {opin.sym} 2560 -200 0 0 {name=p6 lab=vbn}
C {opin.sym} 2110 -400 3 0 {name=p7 lab=vbp}
C {devices/nmos_lv.sym} -180 -40 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -200 -40 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -80 -40 0 1 {name=l2 lab=vss}
C {lab_wire.sym} -90 20 0 0 {name=l3 lab=pda}
C {devices/pmos_lv.sym} 0 -200 0 1 {name=M2 model=sg13_lv_pmos spiceprefix=X w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/pmos_lv.sym} 180 -60 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 200 -110 0 0 {name=l4 lab=vdd}
C {devices/nmos_lv.sym} 180 100 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_wire.sym} 360 -100 0 1 {name=l5 lab=pdy}
C {devices/pmos_lv.sym} 460 -60 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/nmos_lv.sym} 460 100 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/pmos_lv.sym} 700 -60 0 0 {name=M8 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/nmos_lv.sym} 700 100 0 0 {name=M7 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/nmos_lv.sym} 920 -220 0 1 {name=M20 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 900 -270 0 0 {name=l6 lab=vbp}
C {lab_wire.sym} 980 -220 0 0 {name=l7 lab=sup}
C {devices/nmos_lv.sym} 1000 40 0 0 {name=M24 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 980 40 0 0 {name=l8 lab=pdr}
C {devices/pmos_lv.sym} 1120 -420 0 0 {name=M23 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1100 -420 0 0 {name=l9 lab=pdr}
C {lab_wire.sym} 1140 -360 0 0 {name=l10 lab=sen}
C {devices/pmos_lv.sym} 1120 -300 0 0 {name=M22 model=sg13_lv_pmos spiceprefix=X w=0.15u l=10u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1100 -300 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1220 -300 0 1 {name=l12 lab=vdd}
C {devices/nmos_lv.sym} 1160 -100 0 1 {name=M21 model=sg13_lv_nmos spiceprefix=X w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_wire.sym} 1250 -100 0 0 {name=l13 lab=vnc}
C {devices/nmos_lv.sym} 1300 0 0 0 {name=M19 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=pdr}
C {devices/pmos_lv.sym} 1480 -420 0 1 {name=M15 model=sg13_lv_pmos spiceprefix=X w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_wire.sym} 1460 -360 0 1 {name=l15 lab=nd15}
C {devices/pmos_lv.sym} 1480 -300 0 1 {name=M16 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1500 -300 0 1 {name=l16 lab=pdr}
C {lab_pin.sym} 1380 -300 0 0 {name=l17 lab=vdd}
C {lab_wire.sym} 1600 -250 0 0 {name=l18 lab=vcas}
C {devices/nmos_lv.sym} 1440 -160 0 0 {name=M13 model=sg13_lv_nmos spiceprefix=X w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 1540 -160 0 1 {name=l19 lab=vss}
C {devices/nmos_lv.sym} 1440 -40 0 0 {name=M9 model=sg13_lv_nmos spiceprefix=X w=40u l=0.5u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 1540 -40 0 1 {name=l20 lab=vss}
C {lab_wire.sym} 1460 80 0 0 {name=l21 lab=ns1}
C {devices/nmos_lv.sym} 1440 180 0 0 {name=M11 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 180 0 0 {name=l22 lab=pdb}
C {devices/pmos_lv.sym} 1740 -420 0 0 {name=M17 model=sg13_lv_pmos spiceprefix=X w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {devices/nmos_lv.sym} 1740 -160 0 0 {name=M14 model=sg13_lv_nmos spiceprefix=X w=40u l=0.5u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 1840 -160 0 1 {name=l23 lab=vss}
C {lab_wire.sym} 1760 -100 0 0 {name=l24 lab=ncas}
C {devices/nmos_lv.sym} 1740 -40 0 0 {name=M10 model=sg13_lv_nmos spiceprefix=X w=320u l=0.5u ng=64 m=1 as=62.3p ad=60.8p ps=354.92u pd=344.32u}
C {lab_pin.sym} 1840 -40 0 1 {name=l25 lab=vss}
C {lab_wire.sym} 1760 10 0 0 {name=l26 lab=ns2}
C {sg13g2_pr/rppd.sym} 1760 60 0 0 {name=R1 model=rppd spiceprefix=X w=1u l=25.11u b=0 m=1 body=vss}
C {lab_wire.sym} 1760 120 0 0 {name=l27 lab=ns3}
C {devices/nmos_lv.sym} 1740 180 0 0 {name=M12 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1720 180 0 0 {name=l28 lab=pdb}
C {devices/pmos_lv.sym} 1940 -420 0 0 {name=M18 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1920 -420 0 0 {name=l29 lab=pdb}
C {capa.sym} 2060 -280 0 0 {name=C1 m=1 value=30f}
C {devices/pmos_lv.sym} 2180 -420 0 0 {name=M25 model=sg13_lv_pmos spiceprefix=X w=64.54u l=0.5u ng=12 m=1 as=13.8761p ad=12.2626p ps=80.4567u pd=69.1u}
C {lab_wire.sym} 2200 -360 0 0 {name=l30 lab=nd25}
C {devices/nmos_lv.sym} 2180 -300 0 0 {name=M26 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2160 -300 0 0 {name=l31 lab=pdb}
C {lab_pin.sym} 2280 -300 0 1 {name=l32 lab=vss}
C {devices/nmos_lv.sym} 2180 -100 0 0 {name=M27 model=sg13_lv_nmos spiceprefix=X w=17.5u l=0.5u ng=7 m=1 as=3.7p ad=3.7p ps=22.96u pd=22.96u}
C {devices/nmos_lv.sym} 2340 -100 0 0 {name=M28 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2320 -100 0 0 {name=l33 lab=pdr}
C {capa.sym} 2480 -150 0 0 {name=C2 m=1 value=50f}
