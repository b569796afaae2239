* Phase-frequency detector

.subckt pfd ref fb pfd_en up upb dn dnb vdd vss

* arm each side while its clock is low
XMarm_up armed_up ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMarm_dn armed_dn fb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* disarm both sides once up and dn are high
* These stacks set the reset pulse. Widen them to shorten it, 2u gives 147 ps at tt with 15 fF loads.
XMclear_up1 armed_up dn clear_up vss sg13_lv_nmos w=2u l=0.13u
XMclear_up2 clear_up up vss vss sg13_lv_nmos w=2u l=0.13u
XMclear_dn1 armed_dn up clear_dn vss sg13_lv_nmos w=2u l=0.13u
XMclear_dn2 clear_dn dn vss vss sg13_lv_nmos w=2u l=0.13u

* fire on the rising clock edge
XMfire_up1 upb_core ref fire_up vss sg13_lv_nmos w=8u l=0.13u ; drives upb and the pump switch through the pass gate
XMfire_up2 fire_up armed_up foot vss sg13_lv_nmos w=8u l=0.13u
XMfire_dn1 dnb_core fb fire_dn vss sg13_lv_nmos w=8u l=0.13u
XMfire_dn2 fire_dn armed_dn foot vss sg13_lv_nmos w=8u l=0.13u
XMfoot foot pfd_en vss vss sg13_lv_nmos w=16u l=0.13u ; shared by both stacks

* release when disarmed or disabled
XMrelease_up upb_core armed_up vdd vdd sg13_lv_pmos w=8u l=0.13u
XMrelease_dn dnb_core armed_dn vdd vdd sg13_lv_pmos w=8u l=0.13u
XMdisable_up upb_core pfd_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMdisable_dn dnb_core pfd_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* keep the released nodes high
* Without keepers these nodes float while their clock is low, which lasts as long as fb stays stopped.
XMkeep_up upb_core up vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XMkeep_dn dnb_core dn vdd vdd sg13_lv_pmos w=0.3u l=0.5u

* drive up and dn
XMup_n up upb_core vss vss sg13_lv_nmos w=3u l=0.13u
XMup_p up upb_core vdd vdd sg13_lv_pmos w=6u l=0.13u
XMdn_n dn dnb_core vss vss sg13_lv_nmos w=3u l=0.13u
XMdn_p dn dnb_core vdd vdd sg13_lv_pmos w=6u l=0.13u

* pass the complements with the inverter delay
XMupb_n upb vdd upb_core vss sg13_lv_nmos w=1.2u l=0.13u ; 1.2u matches up within 9 ps at tt
XMupb_p upb vss upb_core vdd sg13_lv_pmos w=2.4u l=0.13u
XMdnb_n dnb vdd dnb_core vss sg13_lv_nmos w=1.2u l=0.13u
XMdnb_p dnb vss dnb_core vdd sg13_lv_pmos w=2.4u l=0.13u

Cw_upb_core upb_core vss 1f ; 5 um of M2
Cw_dnb_core dnb_core vss 1f ; 5 um of M2
.ends pfd
