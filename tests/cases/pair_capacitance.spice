* a made-up extracted cell: first_p and first_n matched, vop heavier than von by 3 %
.subckt pairs vdd vss vop von
X0 first_p gate vdd vdd sg13_lv_pmos ad=1p pd=5u as=2p ps=6u w=5u l=1u
X1 first_n gate vdd vdd sg13_lv_pmos ad=1p pd=5u as=2p ps=6u w=5u l=1u
X2 vop first_p vss vss sg13_lv_nmos ad=3p pd=5u as=2p ps=6u
+ w=5u l=0.5u
X3 von first_n vss vss sg13_lv_nmos ad=3p pd=5u as=2p ps=6u w=5u l=0.5u
C0 first_p vss 20f
C1 first_n vss 1.5e-14
C2 first_n vdd 5f
C3 first_p first_n 2f
C4 vop vss 103f
C5 von vss 0.1p
.ends
