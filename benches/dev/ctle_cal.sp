ctle_cal: with cal = 1 the CTLE gates stay shorted while +-267 mV data arrives at inp/inn
* Two identical front ends (bias shared): copy A with cal = 1, copy B with cal = 0 for contrast.
* Each gets 1010 data at 16 Gb/s, 15 ps edges, from a 50 ohm source a side whose open-circuit
* swing (+-267 mV a side around the corner's vcm) gives +-267 mV differential at inp/inn.
.include header.spice
.include cells.spice
.param vc={0.45*vdd/0.7}
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 20u
Xb iref vbn vdd vss bias
Vcal1 cal1 0 {vdd}
Vcal0 cal0 0 0
Vpk1 pk1 0 {vdd}
Vpk0 pk0 0 {vdd}
* copy A, cal = 1
VsAp sap 0 PULSE({vc-0.267} {vc+0.267} 100p 15p 15p 47.5p 125p)
VsAn san 0 PULSE({vc+0.267} {vc-0.267} 100p 15p 15p 47.5p 125p)
RsAp sap padap 50
RsAn san padan 50
XtA padap padan tap tan vcma vdd vss rx_term
CwAp tap vss {2f*wscale*cspread}
CwAn tan vss {2f*wscale*cspread}
XcA tap tan oap oan pk1 pk0 cal1 vbn vdd vss ctle
ClAp oap vss {16f*cspread}
ClAn oan vss {16f*cspread}
* copy B, cal = 0
VsBp sbp 0 PULSE({vc-0.267} {vc+0.267} 100p 15p 15p 47.5p 125p)
VsBn sbn 0 PULSE({vc+0.267} {vc-0.267} 100p 15p 15p 47.5p 125p)
RsBp sbp padbp 50
RsBn sbn padbn 50
XtB padbp padbn tbp tbn vcmb vdd vss rx_term
CwBp tbp vss {2f*wscale*cspread}
CwBn tbn vss {2f*wscale*cspread}
XcB tbp tbn obp obn pk1 pk0 cal0 vbn vdd vss ctle
ClBp obp vss {16f*cspread}
ClBn obn vss {16f*cspread}
.control
tran 0.5p 2n
let vin = v(tap) - v(tan)
let vgcal = v(xca.gp) - v(xca.gn)
let vocal = v(oap) - v(oan)
let vgrun = v(xcb.gp) - v(xcb.gn)
let vorun = v(obp) - v(obn)
meas tran in_pp pp vin from=0.5n to=2n
meas tran gate_cal_max max vgcal from=0.5n to=2n
meas tran gate_cal_min min vgcal from=0.5n to=2n
meas tran gate_cm_cal avg v(xca.gp) from=0.5n to=2n
meas tran out_cal_pp pp vocal from=0.5n to=2n
meas tran gate_run_pp pp vgrun from=0.5n to=2n
meas tran out_run_pp pp vorun from=0.5n to=2n
.endc
.end
