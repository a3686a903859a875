* Trim pins held by the bench: a code set through vcode, busy low, and the clock held high.
* The comparator then stays in reset, because a latch left evaluating at DC has no
* well-posed operating point and stalled the DC sweeps.
.csparam vlogic = {vdd_logic}
vcode code 0 dc 16
bcode4 code4 0 v = {vdd_logic} * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
bcode3 code3 0 v = {vdd_logic} * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
bcode2 code2 0 v = {vdd_logic} * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
bcode1 code1 0 v = {vdd_logic} * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
bcode0 code0 0 v = {vdd_logic} * (floor(v(code) + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))
vbusy busy 0 dc 0
vclk clk_src 0 dc {vdd_logic}
rclk clk_src clk 50

* With the clock held high, the comparator sits in reset, its latch nodes at vdd, its
* equaliser timing at known logic levels and its preamplifier near half of vcc. Without
* these first guesses, about one mismatch sample in ten at the hot corners, and the
* schematic core at slow_hot, found no operating point at all.
.nodeset v(xdut.xcomp.ckb)=0 v(xdut.xcomp.dly)=0 v(xdut.xcomp.dlb)={vdd_logic} v(xdut.xcomp.dlc)=0
.nodeset v(xdut.xcomp.eqg)={0.5 * vdd} v(xdut.xcomp.top)={0.5 * vdd}
.nodeset v(xdut.xcomp.an)={0.5 * vdd - 0.1} v(xdut.xcomp.ap)={0.5 * vdd - 0.1}
.nodeset v(xdut.xcomp.tail)={vdd_logic} v(xdut.xcomp.xp)={vdd_logic} v(xdut.xcomp.xn)={vdd_logic}
.nodeset v(xdut.xcomp.om)={vdd_logic} v(xdut.xcomp.op)={vdd_logic}
