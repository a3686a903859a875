* Successive approximation at DC, as the trim logic does it: input at +300 mV,
* the vref leg connected, and a trial bit kept while V(sp) is below V(sn).
* Results are kept in the const plot because each op opens a plot of its own.
.control
setplot const
alter vinp dc = 0.3
alter vinn dc = -0.3
alter vbusy dc = vlogic
let code = 0
let bit = 16
while bit ge 1
  let trial = code + bit
  alter vcode dc = trial
  op
  set run = $curplot
  setplot const
  let sense_diff = {$run}.v(xdut.sp) - {$run}.v(xdut.sn)
  echo "search: code $&trial, sp - sn $&sense_diff V"
  if sense_diff lt 0
    let code = trial
  end
  let bit = bit / 2
end
alter vcode dc = code
alter vbusy dc = 0
alter vinp dc = 0
alter vinn dc = 0
echo "code = $&code"
.endc
