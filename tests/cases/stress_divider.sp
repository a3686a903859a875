stress case: resistor stand-ins named as the kit devices, with known terminal voltages
.subckt npn13G2 c b e bn
rce c e 1k
rbe b e 1k
.ends
.subckt sg13_lv_nmos d g s b
rds d s 1k
rgs g s 1meg
.ends
.subckt stage top bottom
xq1 top mid bottom bottom npn13G2
xq2 mid mid bottom bottom npn13G2
rload top mid 1k
.ends
.subckt tail_block node
vbias bias 0 dc 0.8
vweak weak 0 dc 0.3
xq node bias 0 0 npn13G2
xoff quiet weak 0 0 npn13G2
rquiet node quiet 100k
rground quiet 0 10
.ends
vtop top 0 pwl(0 1 1n 3 2n 1)
xamp top 0 stage
xdac low tail_block
rlow top low 2k
xm top gate 0 0 sg13_lv_nmos
vgate gate 0 dc 1.5
.control
tran 0.1n 2n
write stress_case.raw
.endc
.end
