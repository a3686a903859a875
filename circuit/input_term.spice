.subckt input_term inp inn vcm_in vcc vss

* TERMINATION
xrp inp vcm_in vss rppd w=6e-6 l=0.88e-6    ; 50 ohm
xrn inn vcm_in vss rppd w=6e-6 l=0.88e-6    ; 50 ohm

* COMMON MODE
xrtop vcc vcm_in vss rppd w=1e-6 l=1.7e-6    ; 510 ohm, a tenth of the divider
xrbot vcm_in vss vss rppd w=1e-6 l=17.5e-6   ; 4.6 kohm
xcdec vcm_in vss cap_cmim w=30e-6 l=30e-6    ; 1.3 pF

.ends input_term
