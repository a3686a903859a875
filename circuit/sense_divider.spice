.subckt sense_divider outp outn vref busy sp sn vdd vss

* SP LEG
* Each leg starts with a narrow segment, because the resistor model puts half of a body's
* capacitance on each terminal and a wide body at the output would load it with tens of fF.
xrpt1 outp pt vss rppd w=2u l=8u b=0  ; about 1 fF on outp
xrpt2 pt sp vss rppd w=6.7u l=152.6u b=0  ; 1022 um2, 7k with the segment
xrpb2 sp pb vss rppd w=6.7u l=152.6u b=0  ; mirrors the upper half
xrpb1 pb pd vss rppd w=2u l=8u b=0
* The dummy is not a copy of the vref switch. It is sized so that V(outp) times its resistance
* matches V(outn) - vref times the PMOS resistance, which cancels both in the trim decision.
xmdum pd gon vss vss sg13_lv_nmos w=170u l=0.13u ng=17 as=33.8p ad=33.8p ps=186.76u pd=186.76u  ; about 4 ohm

* SN LEG
xrnt1 outn nt vss rppd w=2u l=8u b=0
xrnt2 nt sn vss rppd w=6.7u l=152.6u b=0
xrnb2 sn nb vss rppd w=6.7u l=152.6u b=0
xrnb1 nb nd vss rppd w=2u l=8u b=0

* VREF SWITCH
* The gate g is derived from the outputs, not from vdd, so the leg stays at vss when vdd is absent.
* busy pulls g low, which turns the PMOS on and the NMOS off. The PMOS well sits at vref to avoid
* a forward diode from vref into an unpowered vdd.
xmref nd g vref vref sg13_lv_pmos w=400u l=0.13u ng=40 as=79p ad=76p ps=435.8u pd=415.2u  ; 8-16 ohm at 0.755 V
xmpd nd g vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  ; run mode only
xmg g busy vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; sinks 5 uA

* GATE BIAS
* gon is half the output common mode, at most 1.31 V, so the switches need no supply and vdd is
* left unconnected.
xrap1 outp gap vss rppd w=0.5u l=19u b=0  ; short end at the output
xrap2 gap gon vss rppd w=0.5u l=173u b=0
xran1 outn gan vss rppd w=0.5u l=19u b=0
xran2 gan gon vss rppd w=0.5u l=173u b=0
xrb gon vss vss rppd w=0.5u l=96u b=0  ; 50k
xrc gon g vss rppd w=0.5u l=385u b=0  ; 200k, slow release after the search

.ends sense_divider
