rxfe_tap: where the CTLE taps off the T-coil, termination end (A, as built) or centre tap (B)
* Both copies: the same rx_term sizes (B's copy below only brings the centre taps out to ports),
* the ctle at pk = 3 with cal = 0, 50 ohm differential drive. Prints the pad-to-CTLE transfer
* (source open-circuit 1 V differential) at 10 MHz, 8 GHz and 16 GHz and the worst S11 to 8 GHz.
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 20u
Xb iref vbn vdd vss bias
Vpk1 pk1 0 {vdd}
Vpk0 pk0 0 {vdd}
Vcal cal 0 0
VsAp sap 0 dc 0 ac 0.5
VsAn san 0 dc 0 ac -0.5
CcAp sap sap1 100n
CcAn san san1 100n
RsAp sap1 padap 50
RsAn san1 padan 50
XtA padap padan tap tan vcma vdd vss ctap ctan rxfe_tap_term
CwAp tap vss {2f*wscale*cspread}
CwAn tan vss {2f*wscale*cspread}
XcA tap tan oap oan pk1 pk0 cal vbn vdd vss ctle
ClAp oap vss {16f*cspread}
ClAn oan vss {16f*cspread}
VsBp sbp 0 dc 0 ac 0.5
VsBn sbn 0 dc 0 ac -0.5
CcBp sbp sbp1 100n
CcBn sbn sbn1 100n
RsBp sbp1 padbp 50
RsBn sbn1 padbn 50
XtB padbp padbn tbp tbn vcmb vdd vss ctbp ctbn rxfe_tap_term
CwBp ctbp vss {2f*wscale*cspread}
CwBn ctbn vss {2f*wscale*cspread}
XcB ctbp ctbn obp obn pk1 pk0 cal vbn vdd vss ctle
ClBp obp vss {16f*cspread}
ClBn obn vss {16f*cspread}
* a copy of rx_term with the centre taps as ports (bench only)
.subckt rxfe_tap_term padp padn inp inn vcm vdd vss ctp ctn
* pad capacitance, 100 fF a side as the specification budgets it
Cpadp padp vss {100f*cspread}
Cpadn padn vss {100f*cspread}
* T-coil halves: 240 pH each, k = 0.5 (sum L1 + L2 + 2M = 720 pH, about R^2 * C of the
* termination and the ~290 fF that the coil absorbs); series R for Q = 8 at 8 GHz:
* 2*pi*8G*240p/8 = 1.51 ohm.
L1p padp t1p 240p
R1p t1p ctp {1.51*rspread}
L2p ctp t2p 240p
R2p t2p inp {1.51*rspread}
K1p L1p L2p 0.5
L1n padn t1n 240p
R1n t1n ctn {1.51*rspread}
L2n ctn t2n 240p
R2n t2n inn {1.51*rspread}
K1n L1n L2n 0.5
* bridge capacitor: 10 fF, a little above C(1-k)/(4(1+k)) of the ESD share alone; return loss
* is flat against it from 0 to 20 fF, and it trims the transfer's droop near 8 GHz
Cbp padp inp {10f*cspread}
Cbn padn inn {10f*cspread}
* ESD capacitance at the centre tap, 150 fF a side
Cesdp ctp vss {150f*cspread}
Cesdn ctn vss {150f*cspread}
* termination: 47 ohm plus the coil's 2 x 1.51 ohm makes 50 ohm at DC
Rtp inp vcm {47*rspread}
Rtn inn vcm {47*rspread}
* vcm divider: 0.7 V * 18k/28k = 0.45 V, 25 uA; 2 pF holds vcm for the common mode of the pads
Rvt vdd vcm {10k*rspread}
Rvb vcm vss {18k*rspread}
Cvcm vcm vss {2p*cspread}
* local wire load on every internal net
Cw1 t1p vss {0.15f*wscale*cspread}
Cw2 ctp vss {0.15f*wscale*cspread}
Cw3 t2p vss {0.15f*wscale*cspread}
Cw4 t1n vss {0.15f*wscale*cspread}
Cw5 ctn vss {0.15f*wscale*cspread}
Cw6 t2n vss {0.15f*wscale*cspread}
.ends rxfe_tap_term
.control
ac dec 50 10meg 16g
let ha = db(v(tap,tan))
let hb = db(v(ctbp,ctbn))
let sa = db(2*v(padap,padan)-1)
let sb = db(2*v(padbp,padbn)-1)
meas ac ha0 find ha at=10meg
meas ac ha8 find ha at=7.99g
meas ac ha16 find ha at=15.9g
meas ac hb0 find hb at=10meg
meas ac hb8 find hb at=7.99g
meas ac hb16 find hb at=15.9g
meas ac sa8 max sa from=10meg to=8g
meas ac sb8 max sb from=10meg to=8g
.endc
.end
