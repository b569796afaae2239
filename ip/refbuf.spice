* Reference buffer and divide-by-2

.subckt refbuf ref_in ref_pre clk_logic vdd vss

* square up the input
XMin_n ref_early ref_in vss vss sg13_lv_nmos w=1.5u l=0.13u
XMin_p ref_early ref_in vdd vdd sg13_lv_pmos w=3u l=0.13u

* restore the polarity for the edge driver
XMpre_n ref_pre ref_early vss vss sg13_lv_nmos w=1u l=0.13u ; the same stage as the counters' last inverter
XMpre_p ref_pre ref_early vdd vdd sg13_lv_pmos w=2u l=0.13u

* toggle on each falling reference edge
XMs1_p1 s1_top toggle vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMs1_p2 s1 ref_early s1_top vdd sg13_lv_pmos w=0.5u l=0.13u
XMs1_n s1 toggle vss vss sg13_lv_nmos w=0.5u l=0.13u
XMs2_p s2 ref_early vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMs2_n1 s2 s1 s2_mid vss sg13_lv_nmos w=0.5u l=0.13u
XMs2_n2 s2_mid ref_early vss vss sg13_lv_nmos w=0.5u l=0.13u
XMs3_p toggle s2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMs3_n1 toggle ref_early s3_mid vss sg13_lv_nmos w=0.5u l=0.13u
XMs3_n2 s3_mid s2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* drive the logic clock
XMclk_n clk_logic toggle vss vss sg13_lv_nmos w=1u l=0.13u
XMclk_p clk_logic toggle vdd vdd sg13_lv_pmos w=2u l=0.13u

Cw_ref_early ref_early vss 2f ; 10 um of M2
.ends refbuf
