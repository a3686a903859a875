comparator memory through the sense divider at the trim clock

.param vin=0 polarity=1 stepsize=0.003
.param vref_v = 0.755
.csparam vlogic = {vdd_logic}

* SUPPLIES
vvcc vcc 0 {vdd}
vvdd vdd 0 {vdd_logic}
vvss vss 0 0

* OUTPUT LEVELS
* With the input held at +300 mV, outp sits at vcc and a trial code moves outn alone. The
* sense difference sp - sn is (V(outp) - V(outn) - vref) / 2, so outn carries twice the wanted
* difference. Decisions at 5, 15, 25 and 35 ns see vin + step, vin - step, vin + step and vin
* (times polarity), each set on the rising edge before it as the trim logic sets a trial code.
voutp outp 0 {vdd}
voutn outn 0 pwl(0 {vdd - vref_v - 2 * (vin + polarity * stepsize)}
+ 10n {vdd - vref_v - 2 * (vin + polarity * stepsize)} 10.05n {vdd - vref_v - 2 * (vin - polarity * stepsize)}
+ 20n {vdd - vref_v - 2 * (vin - polarity * stepsize)} 20.05n {vdd - vref_v - 2 * (vin + polarity * stepsize)}
+ 30n {vdd - vref_v - 2 * (vin + polarity * stepsize)} 30.05n {vdd - vref_v - 2 * vin})
vbusy busy 0 {vdd_logic}
vref vref_src 0 {vref_v}
rvref vref_src vref 10

* CLOCK
vclk clk_src 0 pulse(0 {vdd_logic} 0 50p 50p 4.95n 10n)
rclk clk_src clk 50

* TRIM LOOP
xsense outp outn vref busy sp sn vdd vss sense_divider
xcomp sp sn clk comp vcc vdd vss comparator
cwsp sp vss 4f
cwsn sn vss 4f
cwcomp comp vss 5f

.options method=gear reltol=1e-4
.control
set num_threads=1
save comp sp sn

* RESIDUE
* memory_residue_mv is half the difference between the trip points of the decision at 35 ns
* found after a previous decision at vin - step and after one at vin + step, in sense
* difference (sp - sn), and the larger of a 3 mV step and a 45 mV step, the largest between two trials after the first.
* Each trip point is a bisection over +-20 mV to 1/1024 of that range.
setplot const
let worst = 0
let broken = 0
foreach stepv 0.003 0.045
  let trips = vector(2)
  let n = 0
  foreach signv -1 1
    let lo = -0.02
    let hi = 0.02
    let lowseen = 0
    let highseen = 0
    let k = 0
    while k lt 12
      if k eq 0
        let x = lo
      else
        if k eq 1
          let x = hi
        else
          let x = (lo + hi) / 2
        end
      end
      set xs = "$&x"
      alterparam vin = $xs
      alterparam polarity = $signv
      alterparam stepsize = $stepv
      reset
      tran 20p 39n
      set run = $curplot
      setplot const
      let last = {$run}.v(comp)[length({$run}.v(comp)) - 1]
      destroy all
      setplot const
      if last gt vlogic / 2
        let hi = x
        let highseen = 1
      else
        let lo = x
        let lowseen = 1
      end
      let k = k + 1
    end
    if lowseen and highseen
      let trips[n] = (lo + hi) / 2
    else
      echo "memory: no change of decision within +-20 mV, sign $signv, step $stepv"
      let broken = 1
    end
    let n = n + 1
  end
  let residue = 1000 * abs(trips[0] - trips[1]) / 2
  let after_low = 1000 * trips[0]
  let after_high = 1000 * trips[1]
  echo "memory: step $stepv V, trip point $&after_low mV after the low decision and $&after_high mV after the high one"
  if residue gt worst
    let worst = residue
  end
end
if broken eq 0
  echo "memory_residue_mv = $&worst"
end
.endc
.end
