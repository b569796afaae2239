* Ormeld program and swallow counters

.subckt counters pre_out s0 s1 mc fb_pre vdd vss

* divide by 3 at the prescaler rate
* q0 is high for one prescaler period in three and opens the swallow window.
XMa1 a1 q0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; three in series with the clock, 4 um for 3.8 GHz at ss
XMa2 a2 q1 a1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMa3 ax pre_out a2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMa4 ax q0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; clears ax before the next evaluation
XMa5 ax q1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMa6 ay pre_out vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMa7 ay ax a7 vss sg13_lv_nmos w=4u l=0.13u ng=1
XMa8 a7 pre_out vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMa9 q0 ay vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; q0b, both flops and the wire
XMa10 q0 ay a10 vss sg13_lv_nmos w=4u l=0.13u ng=1
XMa11 a10 pre_out vss vss sg13_lv_nmos w=4u l=0.13u ng=1

XMi1 q0b q0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; slow clock and the window gate
XMi2 q0b q0 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1

XMb1 b1 q0b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMb2 bx pre_out b1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMb3 bx q0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMb4 by pre_out vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMb5 by bx b5 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMb6 b5 pre_out vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMb7 q1 by vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMb8 q1 by b8 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMb9 b8 pre_out vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Cw_ax ax vss 0.4f ; 2 um
Cw_ay ay vss 1f ; 5 um to the q0 and mc stages
Cw_q0 q0 vss 2f ; 10 um
Cw_q0b q0b vss 4f ; 20 um to the slow counter
Cw_q1 q1 vss 1f ; 5 um
Cw_bx bx vss 0.4f
Cw_by by vss 0.4f

* divide by 5 on the falling edge of q0
* fb_pre, the complement of p1, is high for two of the five states.
XMc1 c1 p1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMc2 cx q0b c1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMc3 cx p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMc4 cy q0b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMc5 cy cx c5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMc6 c5 q0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMc7 p0 cy vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMc8 p0 cy c8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMc9 c8 q0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

XMd1 d1 p2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMd2 dx q0b d1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMd3 dx p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMd4 dy q0b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMd5 dy dx d5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd6 d5 q0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd7 p1 dy vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMd8 p1 dy d8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd9 d8 q0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

XMe1 e1 p0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMe2 e2 fb_pre e1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMe3 ex q0b e2 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMe4 ex p0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMe5 ex fb_pre vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMe6 ey q0b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMe7 ey ex e7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMe8 e7 q0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMe9 p2 ey vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMe10 p2 ey e10 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMe11 e10 q0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

Cw_p0 p0 vss 2f ; 10 um to the next stage and the select
Cw_p1 p1 vss 2f
Cw_p2 p2 vss 2f

XMf1 fb_pre p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; the edge driver's input and the e stage
XMf2 fb_pre p1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* select the swallowed states
* sel is low in state 011 when s0 is set and in states 100 and 110 when s1 is set.
XMg1 sel s1 g1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMg2 g1 p0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMg3 sel s0 g3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMg4 g3 p1 g4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMg5 g4 p2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMg6 g6 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMg7 g6 p0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMg8 sel s0 g6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMg9 sel p1 g6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMg10 sel p2 g6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Cw_sel sel vss 1f ; 5 um

* open the swallow window
* mc is a second output stage on ay, so it rises two stages after the pre_out edge, together with
* q0. Gating q0 through an inverter and a gate cost two more stages, and at ss mc then reached the
* prescaler after its retiming latch had closed. sel settles while q0 is low.
XMm1 mp sel vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMm2 mc ay mp vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; switching device next to mc, wide for a fast rise
XMm3 mc ay m3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMm4 m3 pre_out vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMm5 mc sel vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; static, holds mc low outside the window

.ends counters
