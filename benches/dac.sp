AQUEL dac: the trim search at DC at vref and vref +-18 mV, and the swing at the codes it settles on
.include benches/lib/harness.inc
.include benches/lib/supplies.inc
.include benches/lib/codes.inc

* One source sets both halves of the input.
vstimp stimp mid dc 0
estimn stimn mid stimp mid -1

.control
* Only the nodes that the post script reads are kept, because every fault run copies the build.
save code vref_src xdut.sp xdut.sn outp outn

* SENSE DIFFERENCE FOR THE SEARCH
* The search keeps a trial bit while V(sp) < V(sn) at +300 mV with the vref leg connected.
* vref +-18 mV stands for a 3 sigma comparator offset. Every code is swept, although a
* search visits five: a sweep point costs about a twentieth of a fresh operating point on
* the extracted core, and searching bit by bit needs five of those.
alter vbusy dc = vlogic
alter vstimp dc = 0.3
dc vcode 0 31 1 vref 0.737 0.774 0.018
write dac_sense.raw

* SEARCH
* The three searches replayed here pick the codes whose swing is solved below. The post
* script replays them again from dac_sense.raw for its figures.
set sense = $curplot
setplot const
let difference = {$sense}.v(xdut.sp) - {$sense}.v(xdut.sn)
let swept = {$sense}.v(code)
let settled = vector(3)
let search = 0
while search lt 3
  let code = 0
  let bit = 16
  while bit ge 1
    let trial = code + bit
    let point = trial + 32 * search
    if abs(swept[point] - trial) gt 0.01
      echo "error: the sense sweep is not in code order at point $&point"
    end
    if difference[point] lt 0
      let code = trial
    end
    let bit = bit / 2
  end
  let settled[search] = code
  let search = search + 1
end
let lowest = vecmin(settled)
let highest = vecmax(settled)
echo "settled codes $&settled"

* SWING AT THE SETTLED CODES
* V_od at +300 mV and at -300 mV on the pins, the sense divider in run mode. The -300 mV
* sweep runs down from code 31, because an operating point found afresh at -300 mV on a low
* code once lost the pre-amplifier's off device in a mismatch sample at a crossed corner, and
* a sweep of the input through zero stalled in mismatch samples at the hot corners.
alter vbusy dc = 0
alter vref dc = 0.755
alter vstimp dc = 0.3
dc vcode $&lowest $&highest 1
write dac_swing_plus.raw
alter vstimp dc = -0.3
dc vcode 31 $&lowest -1
write dac_swing_minus.raw
.endc
.end
