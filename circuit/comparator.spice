.subckt comparator sp sn clk comp vcc vdd vss

* CLOCK
xck1n ckb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives tail and resets
xck1p ckb clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* PREAMPLIFIER
* The inputs sit at vcc/2, above vdd. A latch stacked on an NMOS pair at that level starts with the
* pair in triode and amplifies its own offset, so a resistively loaded pair comes first. It also
* keeps the latch's kickback off sp and sn.
* The loads return to top, a divider at 0.56 of vcc, so the pair's V_DS follows its input common
* mode and not vdd, which moves on its own. top stays under 1.6 V with vdd absent.
xrd1 vcc top vss rppd w=2u l=16.7u b=0  ; 2.17k
xrd2 top vss vss rppd w=2u l=21.2u b=0  ; 2.76k
xctop top vss cap_cmim w=20u l=20u
xpa an sp ptail vss sg13_lv_nmos w=80u l=0.25u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u  ; 20 um2 for matching, wide for gm
xpb ap sn ptail vss sg13_lv_nmos w=80u l=0.25u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u  ; 20 um2 for matching, wide for gm
xrpa top an vss rppd w=2u l=30.7u b=0  ; 4k
xrpb top ap vss rppd w=2u l=30.7u b=0
xrpt ptail vss vss rppd w=2u l=65u b=0  ; 8.5k
xcan an vss cap_cmim w=6u l=6u  ; holds an and ap under 1.6 V against the reset kick
xcap ap vss cap_cmim w=6u l=6u

* EQUALISER
* The latch's reset kicks an and ap up by about 0.4 V and the preamplifier cannot follow a new
* trial until they return, so the last trial would still be on them at the next decision.
* an and ap are shorted for about 3 ns after the rising clk edge, and
* the new trial builds from zero in the rest of the reset half-period.
xdr ckb dly vss rppd w=0.5u l=29u b=0  ; 15k
xdc dly vss cap_cmim w=17u l=17u  ; sets the length of the short with xdr
xd1n dlb dly vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd1p dlb dly vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd2n dlc dlb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2p dlc dlb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe1n eqg clk ne vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; low while clk is high and dlc not yet fallen
xe2n ne dlc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The NAND's pull-ups return to top, not vdd, because an and ap sit above vdd and a gate at vdd
* would leave the equaliser conducting through every evaluation.
xe1p eqg clk top top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe2p eqg dlc top top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeq an eqg ap top sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; well on top

* STRONGARM
xtail tail ckb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; low overdrive, so the pair integrates with gain
xinp xp ap tail vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; 16 um2
xinn xn an tail vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xlnp om op xp vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; 16 um2
xlnn op om xn vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xlpp om op vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlpn op om vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrom om ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; reset
xrop op ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrxp xp ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrxn xn ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BUFFERS
* The NAND inputs load om and op according to the stored state, which would make the latch repeat
* its last decision. Equal inverter pairs isolate them.
xb1n omb om vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb1p omb om vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2n opb op vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2p opb op vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb3n sb omb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb3p sb omb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb4n rb opb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb4p rb opb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SR LATCH
* om and sb fall when sp is above sn, which sets q.
xsa1 q sb na vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsa2 na qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsa3 q sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa4 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb1 qb rb nb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsb2 nb q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsb3 qb rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb4 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT
xoun comp qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoup comp qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xodn qd q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; dummy load on q
xodp qd q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends comparator
