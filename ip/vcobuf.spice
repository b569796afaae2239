* Ormeld tank buffer

.subckt vcobuf in_p in_n out_p out_n vdd vss

* loads, 0.95 mA each for a common mode 0.2 V below vdd
XRload_p vdd out_n vss rppd w=2u l=1.65u b=0
XRload_n vdd out_p vss rppd w=2u l=1.65u b=0

* input pair on the tank
* The pair is wide enough to switch fully on the 0.3 V a side that the tank now swings, which keeps the
* prescaler's drive at 0.75 V peak to peak at ss.
XMin_p out_n in_p source vss sg13_lv_nmos w=12u l=0.13u ng=6
XMin_n out_p in_n source vss sg13_lv_nmos w=12u l=0.13u ng=6

* tail and its reference
XMtail source bias vss vss sg13_lv_nmos w=10u l=0.5u ng=5 m=8 ; 16 times the reference
XMref bias bias vss vss sg13_lv_nmos w=5u l=0.5u ng=5
XRref vdd bias vss rppd w=1u l=21u b=0 ; 0.12 mA, 2.3 mW in all
XCbias bias vss cap_cmim w=8u l=8u
Cw_source source vss 3f ; 15 um at 0.2 fF/um

.ends vcobuf
