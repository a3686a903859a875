.subckt preamp inp inn pp pn vcc vss

* LOADS
* 9 um wide for up to 7.3 mA at the fast corners, under the cell's 1.2 mA/um.
xrlp vcc pp vss rppd w=9e-6 l=2.1e-6    ; 68 ohm, keeps the output pair steered with follower mismatch
xrln vcc pn vss rppd w=9e-6 l=2.1e-6    ; 68 ohm

* PAIR
xqp pn inp ep vss npn13G2 Nx=5    ; 0.6-1.2 mA per emitter
xqn pp inn en vss npn13G2 Nx=5

* DEGENERATION AND TAIL
xrep ep tail vss rppd w=12e-6 l=0.56e-6    ; 18 ohm, g_m*R_EP about 2
xren en tail vss rppd w=12e-6 l=0.56e-6
xrtail tail vss vss rppd w=9e-6 l=7.69e-6    ; 230 ohm
* The tail is a resistor, not a mirror, so that I_P*R_P follows the rppd sheet
* resistance and no transistor carries bias current from vcc to vss.

.ends preamp
