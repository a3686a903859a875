.subckt level_shift pp pn bp bn vcc vss

* FOLLOWERS
xqp1 vcc pp bp vss npn13G2 Nx=4    ; 8 emitters a side, 0.9 mA each
xqp2 vcc pp bp vss npn13G2 Nx=4
xqn1 vcc pn bn vss npn13G2 Nx=4
xqn2 vcc pn bn vss npn13G2 Nx=4

* BIAS RESISTORS
xrbp bp vss vss rppd w=10e-6 l=7.6e-6    ; 205 ohm, about 59/g_m of the output pair
xrbn bn vss vss rppd w=10e-6 l=7.6e-6

.ends level_shift
