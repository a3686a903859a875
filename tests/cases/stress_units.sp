stress case: ideal stand-ins named as the kit devices, with known currents and terminal voltages
.model standin npn(is=1e-16 bf=1e6)
.subckt npn13G2 c b e bn Nx=1
Qnpn13G2 c b e standin
.ends
.subckt sg13_lv_nmos d g s b
rds d s 1k
rgs g s 1meg
.ends

* CORE AS EXTRACTED
* Flat, with the names that an extraction gives, and one unit on a piece of the tail net.
.subckt core tail bias high
Xdac_xqm_0 tail bias xdac_em_0 0 npn13G2 nx=8
Xdac_xqm_1 tail bias xdac_em_1 0 npn13G2 nx=8
Xdac_xqm_2 tail bias xdac_em_2 0 npn13G2 nx=8
Xdac_xqm_3 tail bias xdac_em_3 0 npn13G2 nx=8
Xdac_xqm_4 tail bias xdac_em_4 0 npn13G2 nx=8
Xdac_xqm_5 tail bias xdac_em_5 0 npn13G2 nx=8
Xdac_xqm_6 tail bias xdac_em_6 0 npn13G2 nx=8
Xdac_xqm_7 tail__n1 bias xdac_em_7 0 npn13G2 nx=8
Xdac_xqm_8 tail__n2 bias xdac_em_8 0 npn13G2 nx=8
rpiece tail tail__n1 0.01
rstarved tail tail__n2 1meg
iu0 xdac_em_0 0 dc 0.2m
iu1 xdac_em_1 0 dc 0.2m
iu2 xdac_em_2 0 dc 0.2m
iu3 xdac_em_3 0 dc 0.2m
iu4 xdac_em_4 0 dc 0.1m
ru5 xdac_em_5 0 1g
iu6 xdac_em_6 0 dc 0.03m
iu7 xdac_em_7 0 dc 0.05m
iu8 xdac_em_8 0 dc 0.2m

Xout_xqcasc high bias xout_em 0 npn13G2 Nx=2
iout xout_em 0 dc 5m
Xout_xqfollow high bias xout_ef 0 npn13G2 Nx=4
iout2 xout_ef 0 dc 1m
.ends

vbias bias 0 dc 0.9
vtail tail 0 dc 1.0
vhigh high 0 pwl(0 1.1 1n 1.1 1.5n 1.9 2n 1.1)
xcore tail bias high core

vtop top 0 pwl(0 1 1n 3 2n 1)
xm top gate 0 0 sg13_lv_nmos
vgate gate 0 dc 1.5

.control
shell python3 $ROOT/benches/post/saves.py run.sp saves.cir top
source saves.cir
remcirc
save $bench_saves
tran 10p 3n
write stress_case.raw
.endc
.end
