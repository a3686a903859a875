AQUEL trim: whole driver with the trim logic, searches at vref and vref +-18 mV
.include benches/lib/harness.inc

.csparam vlogic = {vdd_logic}

* SUPPLIES AND BIAS
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_logic}
iib vcc ibias 200u
dib ibias vcc dcompliance
.model dcompliance d(is=1e-14 n=1)

* TRIM REFERENCE
* The +-18 mV steps stand for a 3 sigma comparator offset seen through the 1/2 divider.
vref vref_src 0 pwl(0 0.755 158n 0.755 158.1n 0.773 268n 0.773 268.1n 0.737)
rvref vref_src vref 10

* DATA INPUT
* Full imbalance of +-300 mV on the pins, with the polarity flipped after each search.
vstimp stimp mid pwl(0 0.3 27n 0.3 27.1n -0.3 43n -0.3 43.1n 0.3
+ 142n 0.3 142.1n -0.3 157n -0.3 157.1n 0.3 252n 0.3 252.1n -0.3 267n -0.3 267.1n 0.3
+ 362n 0.3 362.1n -0.3)
vstimn stimn mid pwl(0 -0.3 27n -0.3 27.1n 0.3 43n 0.3 43.1n -0.3
+ 142n -0.3 142.1n 0.3 157n 0.3 157.1n -0.3 252n -0.3 252.1n 0.3 267n 0.3 267.1n -0.3
+ 362n -0.3 362.1n 0.3)

* CLOCK AND CONTROL
vclk clk_src 0 pulse(0 {vdd_logic} 0 50p 50p 4.95n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 45n 0 45.1n {vdd_logic})
vstart start_src 0 pwl(0 0 52n 0 52.1n {vdd_logic} 62n {vdd_logic} 62.1n 0
+ 162n 0 162.1n {vdd_logic} 172n {vdd_logic} 172.1n 0
+ 272n 0 272.1n {vdd_logic} 282n {vdd_logic} 282.1n 0)

* No stored code is loaded during the searches.
vload load_src 0 dc 0
vcin4 code_in4_src 0 dc 0
vcin3 code_in3_src 0 dc 0
vcin2 code_in2_src 0 dc 0
vcin1 code_in1_src 0 dc 0
vcin0 code_in0_src 0 dc 0

.include benches/lib/trim_logic.inc

.control
* SAVED VECTORS
* Only what the post script and the measures read, found from the netlist as simulated.
shell python3 $ROOT/benches/post/saves.py run.sp saves.cir outp outn clk code0 code1 code2 code3 code4 done start_src
source saves.cir
remcirc
save $bench_saves

tran 10p 380n 0 20p
write trim_tran.raw
let vod = v(outp) - v(outn)
meas tran untrimmed_plus find vod at = 25n
meas tran untrimmed_minus find vod at = 41n
meas tran nom_plus find vod at = 140n
meas tran nom_minus find vod at = 155n
meas tran plus_plus find vod at = 250n
meas tran plus_minus find vod at = 265n
meas tran minus_plus find vod at = 360n
meas tran minus_minus find vod at = 375n
let swing_untrimmed = untrimmed_plus - untrimmed_minus
let swing_nom = nom_plus - nom_minus
let swing_plus = plus_plus - plus_minus
let swing_minus = minus_plus - minus_minus
echo "swing_untrimmed_vppd = $&swing_untrimmed"
echo "swing_nom_vppd = $&swing_nom"
echo "swing_plus_vppd = $&swing_plus"
echo "swing_minus_vppd = $&swing_minus"

* CODES AFTER EACH SEARCH
let code_nom = 0
let code_plus = 0
let code_minus = 0
let weight = 1
foreach bit 0 1 2 3 4
  meas tran bit_nom find v(code$bit) at = 140n
  meas tran bit_plus find v(code$bit) at = 250n
  meas tran bit_minus find v(code$bit) at = 360n
  let code_nom = code_nom + weight * (bit_nom gt vlogic / 2)
  let code_plus = code_plus + weight * (bit_plus gt vlogic / 2)
  let code_minus = code_minus + weight * (bit_minus gt vlogic / 2)
  let weight = 2 * weight
end
echo "code_nom = $&code_nom"
echo "code_plus = $&code_plus"
echo "code_minus = $&code_minus"

* CODE LINE DELAY
* Every 50% crossing of a code line after the reset is released, timed from the rising clock
* edge before it, interpolated between time points.
let vhalf = vlogic / 2
meas tran clk_first when v(clk) = $&vhalf rise = 1
let last = length(time) - 1
let time_new = time[1,last]
let time_old = time[0,last - 1]
let code_delay = 0
let code_crossings = 0
foreach bit 4 3 2 1 0
  let line_new = v(code$bit)[1,last]
  let line_old = v(code$bit)[0,last - 1]
  let crossed = ((line_old - vhalf) * (line_new - vhalf) lt 0) * (time_new gt 50n)
  let crossing = time_old + (vhalf - line_old) / (line_new - line_old + 1e-30) * (time_new - time_old)
  let phase = crossing - clk_first - floor((crossing - clk_first) / 10n) * 10n
  let line_delay = vecmax(crossed * phase)
  let code_delay = max(code_delay, line_delay)
  let code_crossings = code_crossings + mean(crossed) * length(crossed)
  if $bit eq 4
    let code4_delay = line_delay * 1e9
    let code4_crossings = mean(crossed) * length(crossed)
  end
end
let code_delay = code_delay * 1e9

* A line that never switches gives no delay, so each figure needs crossings behind it.
echo "code_crossings = $&code_crossings"
if code_crossings gt 0
  echo "code_delay_ns = $&code_delay"
end
if code4_crossings gt 0
  echo "code4_delay_ns = $&code4_delay"
end
.endc
.end
