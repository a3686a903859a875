.subckt tail_dac tail code4 code3 code2 code1 code0 ibias vdd vss

* REFERENCE
* Every output unit is an Nx=8 device at 0.2 mA, so it runs at the 25 uA per emitter
* of the eight Nx=1 reference units and the ratio is set by resistors alone.
* Nx=1 output units would sit 60 mV above the reference in V_BE, and that PTAT step
* moved the current by -18% to +12% over the corners.
xrk ibias refc vss rppd w=1u l=9.3u    ; 2.5 kohm, refc near the bias line
xqr_0 refc bias er vss npn13G2 Nx=1
xqr_1 refc bias er vss npn13G2 Nx=1
xqr_2 refc bias er vss npn13G2 Nx=1
xqr_3 refc bias er vss npn13G2 Nx=1
xqr_4 refc bias er vss npn13G2 Nx=1
xqr_5 refc bias er vss npn13G2 Nx=1
xqr_6 refc bias er vss npn13G2 Nx=1
xqr_7 refc bias er vss npn13G2 Nx=1
* Four strings of four unit resistors make exactly one unit resistor, so the
* reference sees 40 mV at 0.2 mA like every output unit, at every corner.
xrr_0_0 er er_0_1 vss rppd w=2u l=1.27u
xrr_0_1 er_0_1 er_0_2 vss rppd w=2u l=1.27u
xrr_0_2 er_0_2 er_0_3 vss rppd w=2u l=1.27u
xrr_0_3 er_0_3 sr vss rppd w=2u l=1.27u
xrr_1_0 er er_1_1 vss rppd w=2u l=1.27u
xrr_1_1 er_1_1 er_1_2 vss rppd w=2u l=1.27u
xrr_1_2 er_1_2 er_1_3 vss rppd w=2u l=1.27u
xrr_1_3 er_1_3 sr vss rppd w=2u l=1.27u
xrr_2_0 er er_2_1 vss rppd w=2u l=1.27u
xrr_2_1 er_2_1 er_2_2 vss rppd w=2u l=1.27u
xrr_2_2 er_2_2 er_2_3 vss rppd w=2u l=1.27u
xrr_2_3 er_2_3 sr vss rppd w=2u l=1.27u
xrr_3_0 er er_3_1 vss rppd w=2u l=1.27u
xrr_3_1 er_3_1 er_3_2 vss rppd w=2u l=1.27u
xrr_3_2 er_3_2 er_3_3 vss rppd w=2u l=1.27u
xrr_3_3 er_3_3 sr vss rppd w=2u l=1.27u
xmr sr vdd vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=3.2p ad=3.2p ps=16.8u pd=16.8u    ; always on, matches one unit switch

* BASE HELPER
* An NMOS follower from vdd supplies every base current, so the whole of ibias
* reaches the reference collectors. The units' C_mu to the tail is Miller-multiplied
* about 3.4 times on the bias line, because the tail falls as the bias line rises,
* so the gate capacitor is sized with the real tail node, not a fixed one.
xmhelp vdd ibias bias vss sg13_lv_nmos w=60u l=0.3u ng=12 as=12p ad=12p ps=64.8u pd=64.8u
xrpull bias vss vss rppd w=1u l=3.6u    ; 1 kohm, 0.8 mA keeps the follower fast
xrzero ibias gz vss rppd w=2u l=3u    ; 425 ohm, zero near the bias line pole
xcgate gz vss cap_cmim w=30u l=30u    ; 1.35 pF, sets the dominant pole of the helper loop

* START-UP
* With vdd low the follower cannot lift the bias line, and ibias would drive its pin
* and the reference collectors to the bias source's compliance. The diode-connected
* xmstart then feeds ibias into the bias line, holding the reference V_CE near
* V_BE + V_GS. Its current passes through xrk and lifts the follower gate by 0.5 V,
* so the start-up state cannot hold once vdd is up. In normal operation refc sits
* within 0.1 V of the bias line and xmstart leaks under 0.01% of ibias. Keep it
* small, because its capacitance from refc to the bias line cuts the loop damping.
xmstart refc refc bias vss sg13_lv_nmos w=20u l=0.5u ng=4 as=4p ad=4p ps=21.6u pd=21.6u    ; about 0.45 V at 0.2 mA

* FLOOR
xqm_0 tail bias em_0 vss npn13G2 Nx=8    ; 25 uA per emitter, the density of the reference
xqm_1 tail bias em_1 vss npn13G2 Nx=8
xqm_2 tail bias em_2 vss npn13G2 Nx=8
xqm_3 tail bias em_3 vss npn13G2 Nx=8
xqm_4 tail bias em_4 vss npn13G2 Nx=8
xqm_5 tail bias em_5 vss npn13G2 Nx=8
xqm_6 tail bias em_6 vss npn13G2 Nx=8
xqm_7 tail bias em_7 vss npn13G2 Nx=8
xqm_8 tail bias em_8 vss npn13G2 Nx=8
xqm_9 tail bias em_9 vss npn13G2 Nx=8
xqm_10 tail bias em_10 vss npn13G2 Nx=8
xqm_11 tail bias em_11 vss npn13G2 Nx=8
xqm_12 tail bias em_12 vss npn13G2 Nx=8
xqm_13 tail bias em_13 vss npn13G2 Nx=8
xqm_14 tail bias em_14 vss npn13G2 Nx=8
xqm_15 tail bias em_15 vss npn13G2 Nx=8
xqm_16 tail bias em_16 vss npn13G2 Nx=8
xqm_17 tail bias em_17 vss npn13G2 Nx=8
xqm_18 tail bias em_18 vss npn13G2 Nx=8
xqm_19 tail bias em_19 vss npn13G2 Nx=8
xqm_20 tail bias em_20 vss npn13G2 Nx=8
xqm_21 tail bias em_21 vss npn13G2 Nx=8
xqm_22 tail bias em_22 vss npn13G2 Nx=8
xqm_23 tail bias em_23 vss npn13G2 Nx=8
xqm_24 tail bias em_24 vss npn13G2 Nx=8
xqm_25 tail bias em_25 vss npn13G2 Nx=8
xqm_26 tail bias em_26 vss npn13G2 Nx=8
xqm_27 tail bias em_27 vss npn13G2 Nx=8
xqm_28 tail bias em_28 vss npn13G2 Nx=8
xqm_29 tail bias em_29 vss npn13G2 Nx=8
xqm_30 tail bias em_30 vss npn13G2 Nx=8
xqm_31 tail bias em_31 vss npn13G2 Nx=8
xqm_32 tail bias em_32 vss npn13G2 Nx=8
xqm_33 tail bias em_33 vss npn13G2 Nx=8
xqm_34 tail bias em_34 vss npn13G2 Nx=8
xqm_35 tail bias em_35 vss npn13G2 Nx=8
xqm_36 tail bias em_36 vss npn13G2 Nx=8
xqm_37 tail bias em_37 vss npn13G2 Nx=8
xqm_38 tail bias em_38 vss npn13G2 Nx=8
xqm_39 tail bias em_39 vss npn13G2 Nx=8
xqm_40 tail bias em_40 vss npn13G2 Nx=8
xqm_41 tail bias em_41 vss npn13G2 Nx=8
xqm_42 tail bias em_42 vss npn13G2 Nx=8
xqm_43 tail bias em_43 vss npn13G2 Nx=8
xqm_44 tail bias em_44 vss npn13G2 Nx=8
xqm_45 tail bias em_45 vss npn13G2 Nx=8
xqm_46 tail bias em_46 vss npn13G2 Nx=8
xqm_47 tail bias em_47 vss npn13G2 Nx=8
xqm_48 tail bias em_48 vss npn13G2 Nx=8
xqm_49 tail bias em_49 vss npn13G2 Nx=8
xqm_50 tail bias em_50 vss npn13G2 Nx=8
xqm_51 tail bias em_51 vss npn13G2 Nx=8
xqm_52 tail bias em_52 vss npn13G2 Nx=8
xqm_53 tail bias em_53 vss npn13G2 Nx=8
xqm_54 tail bias em_54 vss npn13G2 Nx=8
xqm_55 tail bias em_55 vss npn13G2 Nx=8
xqm_56 tail bias em_56 vss npn13G2 Nx=8
xqm_57 tail bias em_57 vss npn13G2 Nx=8
xqm_58 tail bias em_58 vss npn13G2 Nx=8
xrm_0 em_0 sm vss rppd w=2u l=1.27u    ; 200 ohm, 40 mV at 0.2 mA
xrm_1 em_1 sm vss rppd w=2u l=1.27u
xrm_2 em_2 sm vss rppd w=2u l=1.27u
xrm_3 em_3 sm vss rppd w=2u l=1.27u
xrm_4 em_4 sm vss rppd w=2u l=1.27u
xrm_5 em_5 sm vss rppd w=2u l=1.27u
xrm_6 em_6 sm vss rppd w=2u l=1.27u
xrm_7 em_7 sm vss rppd w=2u l=1.27u
xrm_8 em_8 sm vss rppd w=2u l=1.27u
xrm_9 em_9 sm vss rppd w=2u l=1.27u
xrm_10 em_10 sm vss rppd w=2u l=1.27u
xrm_11 em_11 sm vss rppd w=2u l=1.27u
xrm_12 em_12 sm vss rppd w=2u l=1.27u
xrm_13 em_13 sm vss rppd w=2u l=1.27u
xrm_14 em_14 sm vss rppd w=2u l=1.27u
xrm_15 em_15 sm vss rppd w=2u l=1.27u
xrm_16 em_16 sm vss rppd w=2u l=1.27u
xrm_17 em_17 sm vss rppd w=2u l=1.27u
xrm_18 em_18 sm vss rppd w=2u l=1.27u
xrm_19 em_19 sm vss rppd w=2u l=1.27u
xrm_20 em_20 sm vss rppd w=2u l=1.27u
xrm_21 em_21 sm vss rppd w=2u l=1.27u
xrm_22 em_22 sm vss rppd w=2u l=1.27u
xrm_23 em_23 sm vss rppd w=2u l=1.27u
xrm_24 em_24 sm vss rppd w=2u l=1.27u
xrm_25 em_25 sm vss rppd w=2u l=1.27u
xrm_26 em_26 sm vss rppd w=2u l=1.27u
xrm_27 em_27 sm vss rppd w=2u l=1.27u
xrm_28 em_28 sm vss rppd w=2u l=1.27u
xrm_29 em_29 sm vss rppd w=2u l=1.27u
xrm_30 em_30 sm vss rppd w=2u l=1.27u
xrm_31 em_31 sm vss rppd w=2u l=1.27u
xrm_32 em_32 sm vss rppd w=2u l=1.27u
xrm_33 em_33 sm vss rppd w=2u l=1.27u
xrm_34 em_34 sm vss rppd w=2u l=1.27u
xrm_35 em_35 sm vss rppd w=2u l=1.27u
xrm_36 em_36 sm vss rppd w=2u l=1.27u
xrm_37 em_37 sm vss rppd w=2u l=1.27u
xrm_38 em_38 sm vss rppd w=2u l=1.27u
xrm_39 em_39 sm vss rppd w=2u l=1.27u
xrm_40 em_40 sm vss rppd w=2u l=1.27u
xrm_41 em_41 sm vss rppd w=2u l=1.27u
xrm_42 em_42 sm vss rppd w=2u l=1.27u
xrm_43 em_43 sm vss rppd w=2u l=1.27u
xrm_44 em_44 sm vss rppd w=2u l=1.27u
xrm_45 em_45 sm vss rppd w=2u l=1.27u
xrm_46 em_46 sm vss rppd w=2u l=1.27u
xrm_47 em_47 sm vss rppd w=2u l=1.27u
xrm_48 em_48 sm vss rppd w=2u l=1.27u
xrm_49 em_49 sm vss rppd w=2u l=1.27u
xrm_50 em_50 sm vss rppd w=2u l=1.27u
xrm_51 em_51 sm vss rppd w=2u l=1.27u
xrm_52 em_52 sm vss rppd w=2u l=1.27u
xrm_53 em_53 sm vss rppd w=2u l=1.27u
xrm_54 em_54 sm vss rppd w=2u l=1.27u
xrm_55 em_55 sm vss rppd w=2u l=1.27u
xrm_56 em_56 sm vss rppd w=2u l=1.27u
xrm_57 em_57 sm vss rppd w=2u l=1.27u
xrm_58 em_58 sm vss rppd w=2u l=1.27u
xmm sm vdd vss vss sg13_lv_nmos w=944u l=0.13u ng=118 as=188.8p ad=188.8p ps=991.2u pd=991.2u    ; 16 um a unit, about 8 mV

xqh tail bias eh vss npn13G2 Nx=4    ; half unit, 0.1 mA
xrh eh sh vss rppd w=1u l=1.27u
xmh sh vdd vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* BIT 4
xqb4_0 tail bias eb4_0 vss npn13G2 Nx=8
xqb4_1 tail bias eb4_1 vss npn13G2 Nx=8
xqb4_2 tail bias eb4_2 vss npn13G2 Nx=8
xqb4_3 tail bias eb4_3 vss npn13G2 Nx=8
xqb4_4 tail bias eb4_4 vss npn13G2 Nx=8
xqb4_5 tail bias eb4_5 vss npn13G2 Nx=8
xqb4_6 tail bias eb4_6 vss npn13G2 Nx=8
xqb4_7 tail bias eb4_7 vss npn13G2 Nx=8
xqb4_8 tail bias eb4_8 vss npn13G2 Nx=8
xqb4_9 tail bias eb4_9 vss npn13G2 Nx=8
xqb4_10 tail bias eb4_10 vss npn13G2 Nx=8
xqb4_11 tail bias eb4_11 vss npn13G2 Nx=8
xqb4_12 tail bias eb4_12 vss npn13G2 Nx=8
xqb4_13 tail bias eb4_13 vss npn13G2 Nx=8
xqb4_14 tail bias eb4_14 vss npn13G2 Nx=8
xqb4_15 tail bias eb4_15 vss npn13G2 Nx=8
xrb4_0 eb4_0 sb4 vss rppd w=2u l=1.27u
xrb4_1 eb4_1 sb4 vss rppd w=2u l=1.27u
xrb4_2 eb4_2 sb4 vss rppd w=2u l=1.27u
xrb4_3 eb4_3 sb4 vss rppd w=2u l=1.27u
xrb4_4 eb4_4 sb4 vss rppd w=2u l=1.27u
xrb4_5 eb4_5 sb4 vss rppd w=2u l=1.27u
xrb4_6 eb4_6 sb4 vss rppd w=2u l=1.27u
xrb4_7 eb4_7 sb4 vss rppd w=2u l=1.27u
xrb4_8 eb4_8 sb4 vss rppd w=2u l=1.27u
xrb4_9 eb4_9 sb4 vss rppd w=2u l=1.27u
xrb4_10 eb4_10 sb4 vss rppd w=2u l=1.27u
xrb4_11 eb4_11 sb4 vss rppd w=2u l=1.27u
xrb4_12 eb4_12 sb4 vss rppd w=2u l=1.27u
xrb4_13 eb4_13 sb4 vss rppd w=2u l=1.27u
xrb4_14 eb4_14 sb4 vss rppd w=2u l=1.27u
xrb4_15 eb4_15 sb4 vss rppd w=2u l=1.27u
xmb4 sb4 code4 vss vss sg13_lv_nmos w=256u l=0.13u ng=32 as=51.2p ad=51.2p ps=268.8u pd=268.8u

* BIT 3
xqb3_0 tail bias eb3_0 vss npn13G2 Nx=8
xqb3_1 tail bias eb3_1 vss npn13G2 Nx=8
xqb3_2 tail bias eb3_2 vss npn13G2 Nx=8
xqb3_3 tail bias eb3_3 vss npn13G2 Nx=8
xqb3_4 tail bias eb3_4 vss npn13G2 Nx=8
xqb3_5 tail bias eb3_5 vss npn13G2 Nx=8
xqb3_6 tail bias eb3_6 vss npn13G2 Nx=8
xqb3_7 tail bias eb3_7 vss npn13G2 Nx=8
xrb3_0 eb3_0 sb3 vss rppd w=2u l=1.27u
xrb3_1 eb3_1 sb3 vss rppd w=2u l=1.27u
xrb3_2 eb3_2 sb3 vss rppd w=2u l=1.27u
xrb3_3 eb3_3 sb3 vss rppd w=2u l=1.27u
xrb3_4 eb3_4 sb3 vss rppd w=2u l=1.27u
xrb3_5 eb3_5 sb3 vss rppd w=2u l=1.27u
xrb3_6 eb3_6 sb3 vss rppd w=2u l=1.27u
xrb3_7 eb3_7 sb3 vss rppd w=2u l=1.27u
xmb3 sb3 code3 vss vss sg13_lv_nmos w=128u l=0.13u ng=16 as=25.6p ad=25.6p ps=134.4u pd=134.4u

* BIT 2
xqb2_0 tail bias eb2_0 vss npn13G2 Nx=8
xqb2_1 tail bias eb2_1 vss npn13G2 Nx=8
xqb2_2 tail bias eb2_2 vss npn13G2 Nx=8
xqb2_3 tail bias eb2_3 vss npn13G2 Nx=8
xrb2_0 eb2_0 sb2 vss rppd w=2u l=1.27u
xrb2_1 eb2_1 sb2 vss rppd w=2u l=1.27u
xrb2_2 eb2_2 sb2 vss rppd w=2u l=1.27u
xrb2_3 eb2_3 sb2 vss rppd w=2u l=1.27u
xmb2 sb2 code2 vss vss sg13_lv_nmos w=64u l=0.13u ng=8 as=12.8p ad=12.8p ps=67.2u pd=67.2u

* BIT 1
xqb1_0 tail bias eb1_0 vss npn13G2 Nx=8
xqb1_1 tail bias eb1_1 vss npn13G2 Nx=8
xrb1_0 eb1_0 sb1 vss rppd w=2u l=1.27u
xrb1_1 eb1_1 sb1 vss rppd w=2u l=1.27u
xmb1 sb1 code1 vss vss sg13_lv_nmos w=32u l=0.13u ng=4 as=6.4p ad=6.4p ps=33.6u pd=33.6u

* BIT 0
xqb0_0 tail bias eb0_0 vss npn13G2 Nx=8
xrb0_0 eb0_0 sb0 vss rppd w=2u l=1.27u
xmb0 sb0 code0 vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=3.2p ad=3.2p ps=16.8u pd=16.8u

.ends tail_dac
