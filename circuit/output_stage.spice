.subckt output_stage bp bn tail outp outn vcasc vcc vss

* BACK-TERMINATIONS
xrtermp vcc outp vss rppd w=30u l=5.5u    ; 50 ohm, wide for 15 mA
xrtermn vcc outn vss rppd w=30u l=5.5u

* CASCODES
* The bp side drives outn, so outp is the high side when bp is high.
* 20 emitters a side, because the first bit after a balanced input recharges the tail
* through the conducting cascode. At fast_hot that gave 20.4 mA at V_CE = 0.28 V, which
* 16 emitters carried at the very edge of the kit's rating.
xqcascp1 outn vcasc emp vss npn13G2 Nx=10
xqcascp2 outn vcasc emp vss npn13G2 Nx=10
xqcascn1 outp vcasc emn vss npn13G2 Nx=10
xqcascn2 outp vcasc emn vss npn13G2 Nx=10

* INPUT PAIR
xqinp1 emp bp ep1 vss npn13G2 Nx=10    ; 0.75 mA per emitter at full steering
xqinp2 emp bp ep2 vss npn13G2 Nx=10
xqinn1 emn bn en1 vss npn13G2 Nx=10
xqinn2 emn bn en2 vss npn13G2 Nx=10

* DEGENERATION
xrdegp1 ep1 tail vss rppd w=20u l=1.27u    ; 20 ohm, 10 ohm a side
xrdegp2 ep2 tail vss rppd w=20u l=1.27u
xrdegn1 en1 tail vss rppd w=20u l=1.27u
xrdegn2 en2 tail vss rppd w=20u l=1.27u

* EMITTER PEAKING
xcpeakp1 ep1 tail cap_cmim w=12u l=12u    ; 0.22 pF, lifts the pair pole
xcpeakp2 ep2 tail cap_cmim w=12u l=12u
xcpeakn1 en1 tail cap_cmim w=12u l=12u
xcpeakn2 en2 tail cap_cmim w=12u l=12u

* TAIL BLEED
* Holds the tail near 0.7-1.1 V when the DAC is off, so no device sees the supply.
* Its 0.15 mA adds to the DAC current inside the trim loop.
xrbleed tail vss vss rppd w=1u l=15.1u    ; 4 kohm
.ends output_stage
