* Ormeld output buffer

.subckt outbuf in_p in_n out_p out_n vdd vss

* loads, 100 ohm against 100 fF for 16 GHz bandwidth
XRload_p vdd out_n vss rppd w=4u l=1.4u b=0
XRload_n vdd out_p vss rppd w=4u l=1.4u b=0

* input pair
XMin_p out_n in_p source vss sg13_lv_nmos w=24u l=0.13u ng=12
XMin_n out_p in_n source vss sg13_lv_nmos w=24u l=0.13u ng=12

* tail and its reference
XMtail source bias vss vss sg13_lv_nmos w=10u l=0.5u ng=5 m=24 ; 48 times the reference
XMref bias bias vss vss sg13_lv_nmos w=5u l=0.5u ng=5
XRref vdd bias vss rppd w=1u l=19u b=0 ; 0.13 mA
XCbias bias vss cap_cmim w=8u l=8u
Cw_source source vss 5f ; 25 um at 0.2 fF/um

.ends outbuf
