* Swing at every code: V_od at +300 mV and at -300 mV on the pins, the sense divider in run
* mode, as swing_plus.raw and swing_minus.raw. The second polarity runs from code 31 down,
* because starting at code 0 with the input flipped, one mismatch sample at a crossed corner
* lost the operating point of the pre-amplifier's off device.
.control
alter vbusy dc = 0
alter vinp dc = 0.3
alter vinn dc = -0.3
dc vcode 0 31 1
write swing_plus.raw
alter vinp dc = -0.3
alter vinn dc = 0.3
dc vcode 31 0 -1
write swing_minus.raw
.endc
