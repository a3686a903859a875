.subckt cascode_bias vcasc vcc vss

* DIODE AND TAP
* vcasc sits 0.44 of a diode drop below vcc, so the cascode emitters follow V_BE
* and sit near vcc - 1.28 V.
xqdiode vcc vcc mid vss npn13G2 Nx=1    ; 0.5 mA
xrtop vcc vcasc vss rppd w=2u l=5.12u    ; 700 ohm
xrbottom vcasc mid vss rppd w=2u l=6.65u    ; 900 ohm, 390 ohm at the tap with xrtop

* FEED
xrfeed mid vss vss rppd w=2u l=12.04u    ; 1.6 kohm

* DECOUPLING
* Returned to vcc, so a supply step does not move the cascode V_CE.
xcdecouple vcasc vcc cap_cmim w=36u l=36u    ; 1.9 pF
.ends cascode_bias
