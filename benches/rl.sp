* rl: differential input return loss at the pads, 10 MHz to 8 GHz, 100 ohm differential reference
* rx_term with the ctle (cal = 0, its cal switches in place) and bias attached, supplies at {vdd}.
* A differential source of 1 V (+0.5 V and -0.5 V) drives the pads through 50 ohm a side, AC
* coupled by 100 nF so the pads sit at the termination's own vcm. With a matched 100 ohm
* reference the reflected wave is S11 = 2*(v(padp) - v(padn))/1 V - 1; return loss = -20 log|S11|.
* Two controlled sources form that sum on a node of its own (measurement only: they read the
* pads and the source and drive nothing of the receiver).
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 20u
Xb iref vbn vdd vss bias
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Ccp sp sp1 100n
Ccn sn sn1 100n
Rsp sp1 padp 50
Rsn sn1 padn 50
Xt padp padn tp tn vcm vdd vss rx_term
* route from the termination to the ctle, 10 um
Cwtp tp vss {2f*wscale*cspread}
Cwtn tn vss {2f*wscale*cspread}
Vpk1 pk1 0 {vdd}
Vpk0 pk0 0 {vdd}
Vcal cal 0 0
Xc tp tn op on pk1 pk0 cal vbn vdd vss ctle
* ctle load: 2 fF route and two T/H inputs (14 fF) a side
Clp op vss {16f*cspread}
Cln on vss {16f*cspread}
.ac dec 100 10meg 8g
Es11 s11 s11a padp padn 2
Einc s11a 0 sn sp 1
* the worst (largest) |S11| over the band; both measures take every point, so neither can miss
.meas ac s11max max vdb(s11)
.meas ac return_loss_db param='-s11max'
* ngspice in batch mode runs no analysis without an output line
.print ac vdb(s11)
.end
