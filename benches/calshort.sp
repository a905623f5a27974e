calshort: with cal = 1 the CTLE's gates stay shorted while live data arrives through the termination
* A second review of the plan found that trim runs on live data: reset is released while the far
* end sends, and a short across a 50 ohm input cannot null +-267 mV. The ctle opens series
* switches between the termination and its gates during cal and shorts the gates on their side.
* This deck sends 1010 data at 16 Gb/s, +-267 mV differential at inp/inn (400 mV less 3.5 dB of
* de-emphasis) from 50 ohm a side through rx_term, and prints the differential gate voltage that
* leaks through with cal = 1 (gate_leak_uv), beside the input swing that proves the data is there
* (cal_input_pp_mv). The sign-off command supplies models, corner parameters and cells.
.param vc={0.45*vdd/0.7}
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 20u
Xb iref vbn vdd vss bias
Vpk1 pk1 0 {vdd}
Vpk0 pk0 0 {vdd}
Vsp sp 0 PULSE({vc-0.267} {vc+0.267} 100p 15p 15p 47.5p 125p)
Vsn sn 0 PULSE({vc+0.267} {vc-0.267} 100p 15p 15p 47.5p 125p)
Rsp sp padp 50
Rsn sn padn 50
Xt padp padn tp tn vcm vdd vss rx_term
Cwp tp vss {2f*wscale*cspread}
Cwn tn vss {2f*wscale*cspread}
Xc tp tn op on pk1 pk0 vdd vbn vdd vss ctle
Clp op vss {16f*cspread}
Cln on vss {16f*cspread}
.tran 0.5p 2n
.meas tran cal_input_pp pp par('v(tp)-v(tn)') from=0.5n to=2n
.meas tran gate_max max par('v(xc.gp)-v(xc.gn)') from=0.5n to=2n
.meas tran gate_min min par('v(xc.gp)-v(xc.gn)') from=0.5n to=2n
.meas tran cal_input_pp_mv param='1e3*cal_input_pp'
.meas tran gate_leak_uv param='1e6*max(abs(gate_max),abs(gate_min))'
.end
