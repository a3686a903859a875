* DC swing at the present code: V_od at +300 mV less V_od at -300 mV on the pins.
.control
alter vinp dc = 0.3
alter vinn dc = -0.3
op
set run = $curplot
setplot const
let vod_plus = {$run}.v(outp) - {$run}.v(outn)
let pin_cm = ({$run}.v(inp) + {$run}.v(inn)) / 2
let pin_diff = {$run}.v(inp) - {$run}.v(inn)
alter vinp dc = -0.3
alter vinn dc = 0.3
op
set run = $curplot
setplot const
let vod_minus = {$run}.v(outp) - {$run}.v(outn)
let swing = vod_plus - vod_minus
echo "swing_vppd = $&swing"
echo "vod_plus_v = $&vod_plus"
echo "vod_minus_v = $&vod_minus"
echo "pin_cm_v = $&pin_cm"
echo "pin_diff_v = $&pin_diff"
alter vinp dc = 0
alter vinn dc = 0
.endc
