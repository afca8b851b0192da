** the OTA netlist as xschem wrote it, with a plain capacitor C9 added, kept as a test case
.subckt babad_ota vdd vss vip vin vop von vbn vbp vcmfb pd pdb
*.PININFO vdd:B vss:B vip:I vin:I vop:O von:O vbn:I vbp:I vcmfb:I pd:I pdb:I
XM19 divider_top pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR3 divider_top divider_1 vss rppd w=0.5u l=32u m=1 b=0
XR4 divider_1 casc vss rppd w=0.5u l=32u m=1 b=0
XR5 casc divider_2 vss rppd w=0.5u l=32u m=1 b=0
XR6 divider_2 divider_3 vss rppd w=0.5u l=32u m=1 b=0
XR7 divider_3 divider_4 vss rppd w=0.5u l=32u m=1 b=0
XR8 divider_4 divider_5 vss rppd w=0.5u l=32u m=1 b=0
XR9 divider_5 vss vss rppd w=0.5u l=32u m=1 b=0
XM20 sink_top pd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM21 sink_casc vbp sink_top vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM22 sink_casc sink_casc sink_drop vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XR10 sink_drop sink_foot vss rppd w=0.5u l=33u m=1 b=0
XM23 sink_foot pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM24 sink_casc pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11 vop first_p vdd vdd sg13_lv_pmos w=500u l=0.4u ng=100 m=1 as=96.5p ad=95p ps=548.6u pd=538u
XM13 vop sink_casc sink_p vss sg13_lv_nmos w=100u l=0.13u ng=20 m=1 as=20.5p ad=19p ps=118.2u pd=107.6u
XM17 sink_p vbn vss vss sg13_lv_nmos w=210u l=0.5u ng=42 m=1 as=41.4p ad=39.9p ps=236.56u pd=225.96u
XR1 first_p zero_p vss rppd w=2u l=2.2u m=1 b=0
XC1 zero_p vop cap_cmim w=45u l=45u m=1
XM7 first_p vcmfb vdd vdd sg13_lv_pmos w=120u l=1u ng=24 m=1 as=24.3p ad=22.8p ps=139.72u pd=129.12u
XM9 first_p pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 first_p casc pair_p vss sg13_lv_nmos w=240u l=1u ng=48 m=1 as=47.1p ad=45.6p ps=268.84u pd=258.24u
XM1 pair_p vip tail vss sg13_lv_nmos w=80u l=0.15u ng=16 m=1 as=16.7p ad=15.2p ps=96.68u pd=86.08u
XM6 tail pdb tail_stack vss sg13_lv_nmos w=80u l=0.13u ng=16 m=1 as=16.7p ad=15.2p ps=96.68u pd=86.08u
XM25 tail_stack pdb tail_mirror vss sg13_lv_nmos w=80u l=0.13u ng=16 m=1 as=16.7p ad=15.2p ps=96.68u pd=86.08u
XM5 tail_mirror vbn vss vss sg13_lv_nmos w=165u l=0.5u ng=33 m=1 as=32.1p ad=32.1p ps=182.84u pd=182.84u
XM10 first_n pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8 first_n vcmfb vdd vdd sg13_lv_pmos w=120u l=1u ng=24 m=1 as=24.3p ad=22.8p ps=139.72u pd=129.12u
XM4 first_n casc pair_n vss sg13_lv_nmos w=240u l=1u ng=48 m=1 as=47.1p ad=45.6p ps=268.84u pd=258.24u
XM2 pair_n vin tail vss sg13_lv_nmos w=80u l=0.15u ng=16 m=1 as=16.7p ad=15.2p ps=96.68u pd=86.08u
XR2 first_n zero_n vss rppd w=2u l=2.2u m=1 b=0
XC2 zero_n von cap_cmim w=45u l=45u m=1
C9 vop vss 10f m=1
XM12 von first_n vdd vdd sg13_lv_pmos w=500u l=0.4u ng=100 m=1 as=96.5p ad=95p ps=548.6u pd=538u
XM14 von sink_casc sink_n vss sg13_lv_nmos w=100u l=0.13u ng=20 m=1 as=20.5p ad=19p ps=118.2u pd=107.6u
XM18 sink_n vbn vss vss sg13_lv_nmos w=210u l=0.5u ng=42 m=1 as=41.4p ad=39.9p ps=236.56u pd=225.96u
.ends
