AQUEL core_ac: bandwidth of the drawn core from the follower inputs to the segment

* SUPPLIES AND BIAS
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_logic}
iib vcc ibias 200u
dib ibias vcc dcompliance
.model dcompliance d(is=1e-14 n=1)

* PREAMPLIFIER OUTPUT
* The pre-amplifier is replaced by its loads and its collector currents, 3 mA a side
* at balance, which carry the ac drive in antiphase.
xrlp vcc pp 0 rppd w=9e-6 l=2.1e-6
xrln vcc pn 0 rppd w=9e-6 l=2.1e-6
ipp pp 0 dc 3m ac 1
ipn pn 0 dc 3m ac 1 180
cwpp pp 0 8f
cwpn pn 0 8f

* CODE
vc4 code4 0 dc 0
vc3 code3 0 dc 0
vc2 code2 0 dc 0
vc1 code1 0 dc 0
vc0 code0 0 dc 0

xcore pp pn outp outn ibias code4 code3 code2 code1 code0 vcc vdd 0 driver_core

* SEGMENT LOAD
cwoutp outp 0 15f
cwoutn outn 0 15f
rsegp outp segp 20
csegp segp 0 50f
rsegn outn segn 20
csegn segn 0 50f

.csparam vlogic = {vdd_logic}

.control
set num_threads=1
save outp outn pp pn
set worst_bw = 1e3

* CODES 0 AND 31
foreach code 0 31
  let level = $code / 31 * vlogic
  alter vc4 dc = $&level
  alter vc3 dc = $&level
  alter vc2 dc = $&level
  alter vc1 dc = $&level
  alter vc0 dc = $&level
  ac dec 50 100meg 100g
  let gain_db = db(v(outp) - v(outn))
  let low_db = gain_db[0]
  let edge_db = low_db - 3
  let bw_hz = 0
  meas ac bw_hz when gain_db = edge_db fall = last
  let bw_ghz = bw_hz / 1e9
  let peak_db = vecmax(gain_db) - low_db
  if bw_ghz le 0
    echo "ERROR: core_ac found no -3 dB point at code $code"
    quit 1
  end
  echo "transimpedance_db_code$code = $&low_db"
  echo "peaking_db_code$code = $&peak_db"
  echo "bw_ghz_code$code = $&bw_ghz"
  let worst = bw_ghz lt $worst_bw ? bw_ghz : $worst_bw
  set worst_bw = "$&worst"
  destroy all
end
echo "bw_ghz = $worst_bw"
.endc
.end
