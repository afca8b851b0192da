v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {casc divider} -960 -690 0 0 0.3 0.3 {}
T {sink cascode bias} -680 -690 0 0 0.3 0.3 {}
T {second stage} -90 -690 0 0 0.3 0.3 {}
T {4.5 mV at most, off in power-down
stacked on M11, leaks a third less} -10 -616 0 1 0.2 0.2 {}
T {4.5 mV at most, off in power-down
stacked on M12, leaks a third less} 1790 -616 0 0 0.2 0.2 {}
T {first stage} 790 -690 0 0 0.3 0.3 {}
T {second stage} 1670 -690 0 0 0.3 0.3 {}
T {short, off in power-down} -975 -548 0 1 0.2 0.2 {}
T {17 kOhm units} -910 -228 0 1 0.2 0.2 {}
T {short, off in power-down} -570 -496 0 0 0.2 0.2 {}
T {10 uA from vbp} -570 -356 0 0 0.2 0.2 {}
T {sink cascode density} -570 -176 0 0 0.2 0.2 {}
T {0.15 V sink vds} -630 -108 0 1 0.2 0.2 {}
T {short, off in power-down} -570 104 0 0 0.2 0.2 {}
T {sink cascodes off
in power-down} -350 -16 0 0 0.2 0.2 {}
T {wide for room at 0.86 V out} -10 -396 0 1 0.2 0.2 {}
T {short cascode, sink rout x 13
gate clamped, so off in power-down} -10 -176 0 1 0.2 0.2 {}
T {400 uA at vds 0.14} -10 104 0 1 0.2 0.2 {}
T {320 Ohm, tracks 1 / gm2} 185 -410 0 1 0.2 0.2 {}
T {3.0 pF, slew 25 V/us
at slow_cold} 185 -330 0 1 0.2 0.2 {}
T {2 x cmfb diode, 176 uA} 590 -496 0 0 0.2 0.2 {}
T {short, on in
power-down} 770 -496 0 0 0.2 0.2 {}
T {l 1 for gain, gm/ID 20} 590 -316 0 0 0.2 0.2 {}
T {l 0.15 for vgs headroom
gm/ID 20, 176 uA} 590 -176 0 0 0.2 0.2 {}
T {two short switches in series,
off in power-down, half the leak of one} 910 -16 0 0 0.2 0.2 {}
T {353 uA at vds 0.25} 910 174 0 0 0.2 0.2 {}
T {2 x cmfb diode, 176 uA} 1170 -496 0 1 0.2 0.2 {}
T {short, on in
power-down} 990 -496 0 1 0.2 0.2 {}
T {l 1 for gain, gm/ID 20} 1170 -316 0 1 0.2 0.2 {}
T {l 0.15 for vgs headroom
gm/ID 20, 176 uA} 1170 -176 0 1 0.2 0.2 {}
T {320 Ohm, tracks 1 / gm2} 1585 -410 0 0 0.2 0.2 {}
T {3.0 pF, slew 25 V/us
at slow_cold} 1585 -330 0 0 0.2 0.2 {}
T {wide for room at 0.86 V out} 1790 -396 0 0 0.2 0.2 {}
T {short cascode, sink rout x 13
gate clamped, so off in power-down} 1790 -176 0 0 0.2 0.2 {}
T {400 uA at vds 0.14} 1790 104 0 0 0.2 0.2 {}
T {the pair is cascoded, because its own gds holds a plain first stage to about 28 dB
casc sits at 5/7 of vdd and follows the first-stage level at every corner
the switches sit above the mirrors, because a drop under a mirror costs 2 % of current per mV
rz is rppd like the bias resistor, so rz gm2 stays near 1.3 and the zero near the second pole
vbp feeds only the sink cascode bias} -1160 260 0 0 0.25 0.25 {}
N -1160 -640 -880 -640 {lab=vdd}
N -880 -640 -600 -640 {lab=vdd}
N -600 -640 0 -640 {lab=vdd}
N 0 -640 560 -640 {lab=vdd}
N 560 -640 740 -640 {lab=vdd}
N 740 -640 1020 -640 {lab=vdd}
N 1020 -640 1200 -640 {lab=vdd}
N 1200 -640 1760 -640 {lab=vdd}
N -1160 200 -880 200 {lab=vss}
N -880 200 -600 200 {lab=vss}
N -600 200 -380 200 {lab=vss}
N -380 200 0 200 {lab=vss}
N 0 200 880 200 {lab=vss}
N 880 200 1760 200 {lab=vss}
N -880 -640 -880 -570 {lab=vdd}
N -880 -540 -880 -570 {lab=vdd}
N -880 -510 -880 -490 {lab=divider_top}
N -880 -430 -880 -410 {lab=divider_1}
N -880 -350 -880 -340 {lab=casc}
N -880 -340 -880 -330 {lab=casc}
N -920 -340 -880 -340 {lab=casc}
N -880 -270 -880 -250 {lab=divider_2}
N -880 -190 -880 -170 {lab=divider_3}
N -880 -110 -880 -90 {lab=divider_4}
N -880 -30 -880 -10 {lab=divider_5}
N -880 50 -880 200 {lab=vss}
N -600 -640 -600 -570 {lab=vdd}
N -600 -540 -600 -570 {lab=vdd}
N -600 -510 -600 -430 {lab=sink_top}
N -600 -400 -520 -400 {lab=vdd}
N -600 -370 -600 -320 {lab=sink_casc}
N -600 -320 -600 -270 {lab=sink_casc}
N -600 -270 -600 -250 {lab=sink_casc}
N -640 -270 -600 -270 {lab=sink_casc}
N -640 -220 -640 -270 {lab=sink_casc}
N -600 -320 -380 -320 {lab=sink_casc}
N -380 -320 -340 -320 {lab=sink_casc}
N -380 -320 -380 -90 {lab=sink_casc}
N -600 -220 -520 -220 {lab=vss}
N -600 -190 -600 -130 {lab=sink_drop}
N -600 -70 -600 30 {lab=sink_foot}
N -600 60 -600 90 {lab=vss}
N -600 90 -600 200 {lab=vss}
N -380 -60 -380 -30 {lab=vss}
N -380 -30 -380 200 {lab=vss}
N 0 -640 0 -590 {lab=vdd}
N 0 -560 0 -590 {lab=vdd}
N 0 -530 0 -470 {lab=source_p}
N 0 -440 -40 -440 {lab=vdd}
N 0 -410 0 -330 {lab=vop}
N 0 -330 0 -290 {lab=vop}
N 0 -290 0 -250 {lab=vop}
N -60 -330 0 -330 {lab=vop}
N 0 -220 -80 -220 {lab=vss}
N 0 -190 0 30 {lab=sink_p}
N 0 60 0 90 {lab=vss}
N 0 90 0 200 {lab=vss}
N 560 -440 220 -440 {lab=first_p}
N 220 -440 40 -440 {lab=first_p}
N 220 -440 220 -430 {lab=first_p}
N 220 -370 220 -350 {lab=zero_p}
N 220 -290 0 -290 {lab=vop}
N 560 -640 560 -570 {lab=vdd}
N 560 -540 560 -570 {lab=vdd}
N 560 -510 560 -440 {lab=first_p}
N 560 -440 560 -420 {lab=first_p}
N 560 -420 560 -390 {lab=first_p}
N 740 -640 740 -570 {lab=vdd}
N 740 -540 740 -570 {lab=vdd}
N 740 -510 740 -420 {lab=first_p}
N 740 -420 560 -420 {lab=first_p}
N 560 -360 640 -360 {lab=vss}
N 560 -330 560 -250 {lab=pair_p}
N 560 -220 640 -220 {lab=vss}
N 560 -190 560 -140 {lab=tail}
N 560 -140 880 -140 {lab=tail}
N 880 -140 1200 -140 {lab=tail}
N 880 -140 880 -90 {lab=tail}
N 880 -60 960 -60 {lab=vss}
N 880 -30 880 0 {lab=tail_stack}
N 880 30 960 30 {lab=vss}
N 880 60 880 100 {lab=tail_mirror}
N 880 130 880 160 {lab=vss}
N 880 160 880 200 {lab=vss}
N 1020 -640 1020 -570 {lab=vdd}
N 1020 -540 1020 -570 {lab=vdd}
N 1020 -510 1020 -420 {lab=first_n}
N 1020 -420 1200 -420 {lab=first_n}
N 1200 -640 1200 -570 {lab=vdd}
N 1200 -540 1200 -570 {lab=vdd}
N 1200 -510 1200 -440 {lab=first_n}
N 1200 -440 1200 -420 {lab=first_n}
N 1200 -420 1200 -390 {lab=first_n}
N 1200 -360 1120 -360 {lab=vss}
N 1200 -330 1200 -250 {lab=pair_n}
N 1200 -220 1120 -220 {lab=vss}
N 1200 -190 1200 -140 {lab=tail}
N 1200 -440 1540 -440 {lab=first_n}
N 1540 -440 1720 -440 {lab=first_n}
N 1540 -440 1540 -430 {lab=first_n}
N 1540 -370 1540 -350 {lab=zero_n}
N 1540 -290 1760 -290 {lab=von}
N 1760 -640 1760 -590 {lab=vdd}
N 1760 -560 1760 -590 {lab=vdd}
N 1760 -530 1760 -470 {lab=source_n}
N 1760 -440 1800 -440 {lab=vdd}
N 1760 -410 1760 -330 {lab=von}
N 1760 -330 1760 -290 {lab=von}
N 1760 -290 1760 -250 {lab=von}
N 1760 -330 1820 -330 {lab=von}
N 1760 -220 1840 -220 {lab=vss}
N 1760 -190 1760 30 {lab=sink_n}
N 1760 60 1760 90 {lab=vss}
N 1760 90 1760 200 {lab=vss}
C {iopin.sym} -1160 -640 2 0 {name=p1 lab=vdd}
C {iopin.sym} -1160 200 2 0 {name=p2 lab=vss}
C {ipin.sym} 520 -220 0 0 {name=p3 lab=vip}
C {ipin.sym} 1240 -220 2 0 {name=p4 lab=vin}
C {opin.sym} -60 -330 2 0 {name=p5 lab=vop}
C {opin.sym} 1820 -330 0 0 {name=p6 lab=von}
C {ipin.sym} 840 130 0 0 {name=p7 lab=vbn}
C {ipin.sym} -640 -400 0 0 {name=p8 lab=vbp}
C {ipin.sym} 520 -540 0 0 {name=p9 lab=vcmfb}
C {ipin.sym} -920 -540 0 0 {name=p10 lab=pd}
C {ipin.sym} 840 -60 0 0 {name=p11 lab=pdb}
C {devices/pmos_lv.sym} -900 -540 0 0 {name=M19 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/rppd.sym} -880 -460 0 0 {name=R3 model=rppd spiceprefix=X w=0.5u l=32u b=0 m=1 body=vss}
C {lab_wire.sym} -880 -500 0 0 {name=l1 lab=divider_top}
C {sg13g2_pr/rppd.sym} -880 -380 0 0 {name=R4 model=rppd spiceprefix=X w=0.5u l=32u b=0 m=1 body=vss}
C {lab_wire.sym} -880 -420 0 0 {name=l2 lab=divider_1}
C {lab_pin.sym} -920 -340 0 0 {name=l3 lab=casc}
C {sg13g2_pr/rppd.sym} -880 -300 0 0 {name=R5 model=rppd spiceprefix=X w=0.5u l=32u b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} -880 -220 0 0 {name=R6 model=rppd spiceprefix=X w=0.5u l=32u b=0 m=1 body=vss}
C {lab_wire.sym} -880 -260 0 0 {name=l4 lab=divider_2}
C {sg13g2_pr/rppd.sym} -880 -140 0 0 {name=R7 model=rppd spiceprefix=X w=0.5u l=32u b=0 m=1 body=vss}
C {lab_wire.sym} -880 -180 0 0 {name=l5 lab=divider_3}
C {sg13g2_pr/rppd.sym} -880 -60 0 0 {name=R8 model=rppd spiceprefix=X w=0.5u l=32u b=0 m=1 body=vss}
C {lab_wire.sym} -880 -100 0 0 {name=l6 lab=divider_4}
C {sg13g2_pr/rppd.sym} -880 20 0 0 {name=R9 model=rppd spiceprefix=X w=0.5u l=32u b=0 m=1 body=vss}
C {lab_wire.sym} -880 -20 0 0 {name=l7 lab=divider_5}
C {devices/pmos_lv.sym} -620 -540 0 0 {name=M20 model=sg13_lv_pmos spiceprefix=X w=10u l=0.13u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} -640 -540 0 0 {name=l8 lab=pd}
C {lab_wire.sym} -600 -470 0 0 {name=l9 lab=sink_top}
C {devices/pmos_lv.sym} -620 -400 0 0 {name=M21 model=sg13_lv_pmos spiceprefix=X w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} -520 -400 0 1 {name=l10 lab=vdd}
C {devices/nmos_lv.sym} -620 -220 0 0 {name=M22 model=sg13_lv_nmos spiceprefix=X w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} -520 -220 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -340 -320 0 1 {name=l12 lab=sink_casc}
C {lab_wire.sym} -600 -160 0 0 {name=l13 lab=sink_drop}
C {sg13g2_pr/rppd.sym} -600 -100 0 0 {name=R10 model=rppd spiceprefix=X w=0.5u l=33u b=0 m=1 body=vss}
C {lab_wire.sym} -600 -20 0 0 {name=l14 lab=sink_foot}
C {devices/nmos_lv.sym} -620 60 0 0 {name=M23 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -640 60 0 0 {name=l15 lab=pdb}
C {devices/nmos_lv.sym} -400 -60 0 0 {name=M24 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -420 -60 0 0 {name=l16 lab=pd}
C {devices/pmos_lv.sym} 20 -440 0 1 {name=M11 model=sg13_lv_pmos spiceprefix=X w=700u l=0.4u ng=140 m=1 as=134.5p ad=133p ps=763.8u pd=753.2u}
C {devices/nmos_lv.sym} 20 -220 0 1 {name=M13 model=sg13_lv_nmos spiceprefix=X w=100u l=0.13u ng=20 m=1 as=20.5p ad=19p ps=118.2u pd=107.6u}
C {lab_pin.sym} 40 -220 0 1 {name=l17 lab=sink_casc}
C {lab_pin.sym} -80 -220 0 0 {name=l18 lab=vss}
C {lab_wire.sym} 0 -10 0 1 {name=l22 lab=sink_p}
C {devices/nmos_lv.sym} 20 60 0 1 {name=M17 model=sg13_lv_nmos spiceprefix=X w=210u l=0.5u ng=42 m=1 as=41.4p ad=39.9p ps=236.56u pd=225.96u}
C {lab_pin.sym} 40 60 0 1 {name=l23 lab=vbn}
C {lab_wire.sym} 400 -440 0 0 {name=l24 lab=first_p}
C {sg13g2_pr/rppd.sym} 220 -400 0 0 {name=R1 model=rppd spiceprefix=X w=2u l=2.2u b=0 m=1 body=vss}
C {lab_wire.sym} 220 -360 0 0 {name=l25 lab=zero_p}
C {sg13g2_pr/cap_cmim.sym} 220 -320 0 0 {name=C1 model=cap_cmim spiceprefix=X w=45u l=45u m=1}
C {devices/pmos_lv.sym} 540 -540 0 0 {name=M7 model=sg13_lv_pmos spiceprefix=X w=120u l=1u ng=24 m=1 as=24.3p ad=22.8p ps=139.72u pd=129.12u}
C {devices/pmos_lv.sym} 720 -540 0 0 {name=M9 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 700 -540 0 0 {name=l26 lab=pdb}
C {devices/nmos_lv.sym} 540 -360 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=240u l=1u ng=48 m=1 as=47.1p ad=45.6p ps=268.84u pd=258.24u}
C {lab_pin.sym} 520 -360 0 0 {name=l27 lab=casc}
C {lab_pin.sym} 640 -360 0 1 {name=l28 lab=vss}
C {lab_wire.sym} 560 -290 0 0 {name=l29 lab=pair_p}
C {devices/nmos_lv.sym} 540 -220 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=80u l=0.15u ng=16 m=1 as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {lab_pin.sym} 640 -220 0 1 {name=l30 lab=vss}
C {lab_wire.sym} 720 -140 0 0 {name=l31 lab=tail}
C {devices/nmos_lv.sym} 860 -60 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=80u l=0.13u ng=16 m=1 as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {lab_pin.sym} 960 -60 0 1 {name=l32 lab=vss}
C {lab_wire.sym} 880 -15 0 0 {name=l49 lab=tail_stack}
C {devices/nmos_lv.sym} 860 30 0 0 {name=M25 model=sg13_lv_nmos spiceprefix=X w=80u l=0.13u ng=16 m=1 as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {lab_pin.sym} 840 30 0 0 {name=l50 lab=pdb}
C {lab_pin.sym} 960 30 0 1 {name=l51 lab=vss}
C {lab_wire.sym} 880 80 0 0 {name=l33 lab=tail_mirror}
C {devices/nmos_lv.sym} 860 130 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=165u l=0.5u ng=33 m=1 as=32.1p ad=32.1p ps=182.84u pd=182.84u}
C {devices/pmos_lv.sym} 1040 -540 0 1 {name=M10 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1060 -540 0 1 {name=l34 lab=pdb}
C {devices/pmos_lv.sym} 1220 -540 0 1 {name=M8 model=sg13_lv_pmos spiceprefix=X w=120u l=1u ng=24 m=1 as=24.3p ad=22.8p ps=139.72u pd=129.12u}
C {lab_pin.sym} 1240 -540 0 1 {name=l35 lab=vcmfb}
C {devices/nmos_lv.sym} 1220 -360 0 1 {name=M4 model=sg13_lv_nmos spiceprefix=X w=240u l=1u ng=48 m=1 as=47.1p ad=45.6p ps=268.84u pd=258.24u}
C {lab_pin.sym} 1240 -360 0 1 {name=l36 lab=casc}
C {lab_pin.sym} 1120 -360 0 0 {name=l37 lab=vss}
C {lab_wire.sym} 1200 -290 0 1 {name=l38 lab=pair_n}
C {devices/nmos_lv.sym} 1220 -220 0 1 {name=M2 model=sg13_lv_nmos spiceprefix=X w=80u l=0.15u ng=16 m=1 as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {lab_pin.sym} 1120 -220 0 0 {name=l39 lab=vss}
C {lab_wire.sym} 1360 -440 0 0 {name=l40 lab=first_n}
C {sg13g2_pr/rppd.sym} 1540 -400 0 1 {name=R2 model=rppd spiceprefix=X w=2u l=2.2u b=0 m=1 body=vss}
C {lab_wire.sym} 1540 -360 0 1 {name=l41 lab=zero_n}
C {sg13g2_pr/cap_cmim.sym} 1540 -320 0 1 {name=C2 model=cap_cmim spiceprefix=X w=45u l=45u m=1}
C {devices/pmos_lv.sym} 1740 -440 0 0 {name=M12 model=sg13_lv_pmos spiceprefix=X w=700u l=0.4u ng=140 m=1 as=134.5p ad=133p ps=763.8u pd=753.2u}
C {devices/nmos_lv.sym} 1740 -220 0 0 {name=M14 model=sg13_lv_nmos spiceprefix=X w=100u l=0.13u ng=20 m=1 as=20.5p ad=19p ps=118.2u pd=107.6u}
C {lab_pin.sym} 1720 -220 0 0 {name=l42 lab=sink_casc}
C {lab_pin.sym} 1840 -220 0 1 {name=l43 lab=vss}
C {lab_wire.sym} 1760 -10 0 0 {name=l47 lab=sink_n}
C {devices/nmos_lv.sym} 1740 60 0 0 {name=M18 model=sg13_lv_nmos spiceprefix=X w=210u l=0.5u ng=42 m=1 as=41.4p ad=39.9p ps=236.56u pd=225.96u}
C {lab_pin.sym} 1720 60 0 0 {name=l48 lab=vbn}
C {devices/pmos_lv.sym} 20 -560 0 1 {name=MS11 model=sg13_lv_pmos spiceprefix=X w=400u l=0.13u ng=80 m=1 as=77.5p ad=76p ps=441u pd=430.4u}
C {lab_pin.sym} 40 -560 0 1 {name=l52 lab=pd}
C {lab_wire.sym} 0 -500 0 1 {name=l53 lab=source_p}
C {lab_pin.sym} -40 -440 0 0 {name=l54 lab=vdd}
C {devices/pmos_lv.sym} 1740 -560 0 0 {name=MS12 model=sg13_lv_pmos spiceprefix=X w=400u l=0.13u ng=80 m=1 as=77.5p ad=76p ps=441u pd=430.4u}
C {lab_pin.sym} 1720 -560 0 0 {name=l55 lab=pd}
C {lab_wire.sym} 1760 -500 0 0 {name=l56 lab=source_n}
C {lab_pin.sym} 1800 -440 0 1 {name=l57 lab=vdd}
