AQUEL dac: swing at every code, and the trim search on the same sweeps at vref and vref +-18 mV
.include benches/lib/harness.inc
.include benches/lib/supplies.inc
.include benches/lib/codes.inc

vstimp stimp mid dc 0
vstimn stimn mid dc 0

.control
* Only the nodes that the post script reads are kept: the whole extracted core is about
* 2100 vectors, 3 MB a sample, and every fault run copies the build.
save code vref_src xdut.sp xdut.sn outp outn vcc

* SENSE DIFFERENCE FOR THE SEARCH
* The search keeps a trial bit while V(sp) < V(sn) at +300 mV with the vref leg
* connected; sweeping every code at each vref gives it every decision it can meet.
* vref +-18 mV stands for a 3 sigma comparator offset.
alter vinp dc = 0.3
alter vinn dc = -0.3
alter vbusy dc = vlogic
dc vcode 0 31 1 vref 0.737 0.774 0.018
write dac_sense.raw
.endc
.include benches/lib/swing_codes.ctl
.end
