dfe_sel and demux clock-pin capacitance: charge into each clock pin over one edge / vdd
.include header.spice
.include cells.spice
* each clock: a 10 ps-edge source, 50 ohm, then a 0 V ammeter into each block's pin (dfe_sel's
* ck0/ck180 apart from the demux's); data toggles so the
* latches and flip-flops switch as in use. Pin charge over [edge - 10 ps, edge + 50 ps] / vdd.
Vdd vdd 0 {vdd}
V0 s0 0 PULSE(0 {vdd} 57.5p 10p 10p 52.5p 125p)
R0 s0 a0 50
Vm0 a0 ck0 0
Vm0d a0 ck0d 0
V180 s180 0 PULSE({vdd} 0 57.5p 10p 10p 52.5p 125p)
R180 s180 a180 50
Vm180 a180 ck180 0
Vm180d a180 ck180d 0
V4 s4 0 PULSE(0 {vdd} 77.5p 10p 10p 115p 250p)
R4 s4 a4 50
Vm4 a4 ck4 0
V2 s2 0 PULSE(0 {vdd} 97.5p 10p 10p 240p 500p)
R2 s2 a2 50
Vm2 a2 ck2 0
* slicer-like data: one path toggles every 125 ps, the other every 250 ps
Vd1 d1 0 PULSE(0 {vdd} 30p 10p 10p 115p 250p)
Vd2 d2 0 PULSE(0 {vdd} 92.5p 10p 10p 240p 500p)
Xsel d1 d2 d2 d1 d1 d2 0 0 vdd ck0 ck180 de do ye yo vdd 0 dfe_sel
Xdm de do ck0d ck180d ck4 ck2 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 demux
.tran 1p 1500p
.control
run
* edges near 1.07 ns (ck0 rise at 1057.5 + 5 ps), ck4 rise at 1077.5 ps, ck2 rise at 1097.5 ps
meas tran q0r integ i(vm0) from=1050p to=1110p
meas tran q0f integ i(vm0) from=1112p to=1172p
meas tran q180r integ i(vm180) from=1112p to=1172p
meas tran qd0r integ i(vm0d) from=1050p to=1110p
meas tran qd180r integ i(vm180d) from=1112p to=1172p
meas tran q4r integ i(vm4) from=1070p to=1130p
meas tran q2r integ i(vm2) from=1090p to=1150p
let vd = v(vdd)[0]
let c0 = q0r/vd*1e15
let c0f = -q0f/vd*1e15
let c180 = q180r/vd*1e15
let cd0 = qd0r/vd*1e15
let cd180 = qd180r/vd*1e15
let c4 = q4r/vd*1e15
let c2 = q2r/vd*1e15
echo "dfe_sel: cin_ck0_ff = $&c0 (rising edge), $&c0f (falling edge); cin_ck180_ff = $&c180"
echo "demux: cin_ck0_ff = $&cd0; cin_ck180_ff = $&cd180; cin_ck4_ff = $&c4; cin_ck2_ff = $&c2"
.endc
.end
