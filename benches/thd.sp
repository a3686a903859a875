AQUEL thd: distortion at 1 GHz and 1.0 Vpp,d after the DC code search
.include benches/lib/harness.inc
.include benches/lib/supplies.inc
.include benches/lib/codes.inc

vstimp stimp mid dc 0 sin(0 0.05 1g)
vstimn stimn mid dc 0 sin(0 -0.05 1g)

.include benches/lib/code_search.ctl

.control
* SAVED VECTORS
* Only what the post script and the measures read, found from the netlist as simulated.
shell python3 $ROOT/benches/post/saves.py run.sp saves.cir outp outn inp inn
source saves.cir
remcirc
save $bench_saves

* Amplitude for 1.0 Vpp,d: a first guess from the DC gain, then two transient corrections.
alter vinp dc = 0.01
alter vinn dc = -0.01
op
set run = $curplot
setplot const
let gain = ({$run}.v(outp) - {$run}.v(outn)) / ({$run}.v(inp) - {$run}.v(inn))
let amp = 0.5 / gain
alter vinp dc = 0
alter vinn dc = 0
let pass = 0
while pass lt 3
  let amp_neg = -amp
  alter @vstimp[sin] = [ 0 $&amp 1g ]
  alter @vstimn[sin] = [ 0 $&amp_neg 1g ]
  if pass lt 2
    tran 1p 3n 0 2p
    let vod = v(outp) - v(outn)
    meas tran vod_max max vod from = 1n to = 3n
    meas tran vod_min min vod from = 1n to = 3n
    set run = $curplot
    setplot const
    let amp = amp * 1.0 / ({$run}.vod_max - {$run}.vod_min)
  else
    tran 1p 6n 0 2p
    let vod = v(outp) - v(outn)
    meas tran vod_max max vod from = 2n to = 6n
    meas tran vod_min min vod from = 2n to = 6n
    let vpp = vod_max - vod_min
    echo "output_vppd = $&vpp"
    write thd_tran.raw
    setplot const
    echo "input_amplitude_v = $&amp"
  end
  let pass = pass + 1
end
.endc
.end
