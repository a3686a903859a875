AQUEL ac: differential bandwidth from the pins at the trimmed code
.include benches/lib/harness.inc
.include benches/lib/supplies.inc
.include benches/lib/codes.inc

vstimp stimp mid dc 0 ac 0.5
vstimn stimn mid dc 0 ac 0.5 180

.include benches/lib/code_search.ctl

.control
* SAVED VECTORS
* Only what the post script and the measures read, found from the netlist as simulated.
shell python3 $ROOT/benches/post/saves.py run.sp saves.cir outp outn inp inn ibias
source saves.cir
remcirc
save $bench_saves

op
write ac_op.raw
set run = $curplot
let pin_cm = ({$run}.v(inp) + {$run}.v(inn)) / 2
echo "pin_cm_v = $&pin_cm"
let ibias_pin = {$run}.v(ibias)
echo "ibias_pin_v = $&ibias_pin"

ac dec 50 100meg 100g
write ac_response.raw v(outp) v(outn) v(inp) v(inn)
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let low_db = gain_db[0]
let edge_db = low_db - 3
meas ac bw_hz when gain_db = $&edge_db fall = last
let peak_db = vecmax(gain_db) - low_db
let bw_ghz = bw_hz / 1e9
echo "gain_db = $&low_db"
echo "peaking_db = $&peak_db"
echo "bw_ghz = $&bw_ghz"
.endc
.end
