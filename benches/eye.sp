AQUEL eye: two PRBS7 periods at 25 Gb/s after the DC code search
.include benches/lib/harness.inc
.include benches/lib/supplies.inc
.include benches/lib/codes.inc
.include benches/lib/prbs7_25g.inc

.include benches/lib/code_search.ctl
.include benches/lib/swing.ctl

.control
echo "swing_vppd = $&swing" > eye_swing.txt

* SAVED VECTORS
* Only what the post script and the measures read, found from the netlist as simulated.
shell python3 $ROOT/benches/post/saves.py run.sp saves.cir outp outn
source saves.cir
remcirc
save $bench_saves

tran 0.5p 11.4n 0 1p
write eye_tran.raw
.endc
.end
