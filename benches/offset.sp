comparator offset at the trim common mode

.param vd=0
.param rsrc=3.5k csrc=100f

* SUPPLIES
vvcc vcc 0 {vdd}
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

xdut sp sn clk comp vcc vdd vss comparator
ccomp comp 0 10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save comp sp sn xdut.om xdut.op xdut.top xdut.ap xdut.an

* SEARCH
* Two decisions a run, and the second one is read, so the latch state left by the operating
* point never counts. The trip point is resolved to cells of 60/1024 mV across +-30 mV, and a
* cell is accepted when its lower edge decides low and its upper edge high.
* The next input comes from a secant on om - op of the last two runs, sampled every 0.2 ns in
* the second decision. It is taken at the latest sample where both are still under 30 mV, where
* om - op is smooth in the input and crosses zero near the trip point. When decisions keep
* landing on one side, the step away from that side doubles each time. Bisection takes over
* when the secant falls outside the open cells or the search runs long.
setplot const
let cell = 0.06 / 1024
let samples = 14
let klo = 0
let khi = 1024
let lowseen = 0
let highseen = 0
let xa = 0
let xb = 0
let qa = vector(samples)
let qb = vector(samples)
let runs = 0
let top = 0
let broken = 0
let x = 0
let side = 0
let lastside = 0
let streak = 0

while runs lt 24
  set xs = "$&x"
  alterparam vd = $xs
  reset
  tran 20p 19n
  let decision = v(comp)[length(v(comp)) - 1]
  set dec = "$&decision"
  let peak = 0
  foreach node sp sn xdut.top xdut.ap xdut.an
    let highest = vecmax(v($node))
    if highest gt peak
      let peak = highest
    end
  end
  set peaks = "$&peak"
  linearize v(xdut.om) v(xdut.op)
  let dq = v(xdut.om) - v(xdut.op)
  let spacing = time[1] - time[0]
  let qnow = vector(samples)
  let i = 0
  while i lt samples
    let at = floor((15.4n + 0.2n * i) / spacing + 0.5)
    let qnow[i] = dq[at]
    let i = i + 1
  end
  set lin = $curplot
  setplot const
  let qa = qb
  let qb = {$lin}.qnow
  destroy all
  setplot const

  if $peaks gt top
    let top = $peaks
  end
  let runs = runs + 1
  let u = ($xs + 0.03) / cell
  let ur = floor(u + 0.5)
  if abs(u - ur) lt 0.001
    let u = ur
  end
  let side = -1
  if $dec gt 0.6
    let side = 1
  end
  if runs ge 3 and side eq lastside
    let streak = streak + 1
  else
    let streak = 0
  end
  let lastside = side
  if $dec gt 0.6
    let highseen = 1
    if ceil(u) lt khi
      let khi = ceil(u)
    end
  else
    let lowseen = 1
    if floor(u) gt klo
      let klo = floor(u)
    end
  end
  let xa = xb
  let xb = $xs

  if khi le klo
    let broken = 1
    if khi eq 0 or klo eq 1024
      echo "offset bracket failed: no change of decision between -30 and +30 mV"
    else
      echo "offset search: decisions are not monotonic in the input"
    end
    break
  end

  * NEXT INPUT
  if khi - klo eq 1
    if lowseen and highseen
      break
    end
    if lowseen
      let x = -0.03 + khi * cell
    else
      let x = -0.03 + klo * cell
    end
  else
    if runs eq 1
      if $dec gt 0.6
        let x = xb - 0.001
      else
        let x = xb + 0.001
      end
    else
      let k = floor((klo + khi) / 2)
      let j = samples - 1
      let pick = -1
      while j ge 0
        if abs(qa[j]) lt 0.03 and abs(qb[j]) lt 0.03 and qa[j] ne qb[j]
          let pick = j
          break
        end
        let j = j - 1
      end
      if pick ge 0 and runs lt 12
        let guess = xb - qb[pick] * (xb - xa) / (qb[pick] - qa[pick])
        let kg = floor((guess + 0.03) / cell)
        if kg gt klo - 2 and kg lt khi + 2
          let push = 1
          let n = 0
          while n lt streak
            let push = 2 * push
            let n = n + 1
          end
          if side gt 0 and kg gt khi - push
            let kg = khi - push
          end
          if side lt 0 and kg lt klo + push
            let kg = klo + push
          end
          if kg le klo
            let kg = klo + 1
          end
          if kg ge khi
            let kg = khi - 1
          end
          let k = kg
        end
      end
      let x = -0.03 + k * cell
    end
  end
end

if broken eq 0
  if lowseen and highseen and khi - klo eq 1
    let offset = 1000 * (-0.03 + (klo + 0.5) * cell)
    echo "offset_mv = $&offset"
    echo "offset search took $&runs runs"
  else
    echo "offset search: no cell found in $&runs runs"
  end
end
echo "lv_terminal_max_v = $&top"
.endc
.end
