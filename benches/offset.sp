comparator offset at the trim common mode

.param vd=0
.param rsrc=3.5k csrc=100f

* SUPPLIES
vvdd vdd 0 {vdd_logic}
vvss vss 0 0

* INPUTS
* Both inputs sit at half of vcc behind the sense divider's Thevenin resistance (7k || 7k) and the
* capacitance that its resistor bodies put on sp and sn.
vcm cm 0 {vdd/2}
vpos inp cm {vd/2}
vneg inn cm {-vd/2}
rsp inp sp {rsrc}
rsn inn sn {rsrc}
csp sp 0 {csrc}
csn sn 0 {csrc}

* CLOCK
vclk clksrc 0 pulse({vdd_logic} 0 4.975n 50p 50p 4.95n 10n)
rclk clksrc clk 100

xdut sp sn clk comp vdd vss comparator
ccomp comp 0 10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save comp sp sn

* BRACKET
* Two decisions a run, and the second one is read, so the latch state left by the operating point never counts.
* Results are kept in variables because every run is discarded before the next one.
set lo = -0.03
set hi = 0.03
alterparam vd = $lo
reset
tran 20p 19n
let last = v(comp)[length(v(comp)) - 1]
set clo = "$&last"
destroy all
alterparam vd = $hi
reset
tran 20p 19n
let last = v(comp)[length(v(comp)) - 1]
set chi = "$&last"
let top = vecmax(v(sp))
let topn = vecmax(v(sn))
if topn gt top
  let top = topn
end
set vtop = "$&top"
destroy all

let bad = 0
if $clo gt 0.6
  let bad = 1
end
if $chi lt 0.6
  let bad = 1
end
if bad
  echo "offset bracket failed: comp is $clo at -30 mV and $chi at +30 mV"
else
  * BISECTION
  set step = 0
  while $step lt 10
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alterparam vd = $mid
    reset
    tran 20p 19n
    let last = v(comp)[length(v(comp)) - 1]
    set cmid = "$&last"
    destroy all
    let up = $cmid gt 0.6
    if up
      set hi = $mid
    else
      set lo = $mid
    end
    let step = $step + 1
    set step = "$&step"
  end
  let offset = 500 * ($lo + $hi)
  echo "offset_mv = $&offset"
end
echo "lv_terminal_max_v = $vtop"
.endc
.end
