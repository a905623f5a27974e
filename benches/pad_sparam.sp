* pad_sparam: single-ended 2-port S-parameters at the pads, 50 ohm a side, 10 MHz to 32 GHz in
* 10 MHz steps; port 1 is padp, port 2 padn. tools/write_touchstone.py runs it after the corner's
* header and the rx_term, ctle and bias cells, and writes the Touchstone file from its two tables.
* The receiver is the rl deck's. Port k is 1 V behind 50 ohm, the other port 0 V behind 50 ohm:
* S(j,k) = 2 v(pad j) - 1 for j = k, 2 v(pad j) otherwise.
Vdd   vdd 0 {vdd}                        $ supplies at the corner's vdd, as in rl
Vss   vss 0 0
Iref  vdd iref 20u                       $ bias reference, as in rl
Xb    iref vbn vdd vss bias
Vs1   s1 0 dc 0 ac 1                     $ port 1 driven in the first run
Vs2   s2 0 dc 0 ac 0                     $ port 2 driven in the second (alter below)
Cb1   s1 s1a 1m                          $ ideal DC block: pads at the termination's own vcm; 16 uohm at 10 MHz (rl's 100 nF: 0.16 ohm)
Cb2   s2 s2a 1m                          $ as Cb1
Rp1   s1a padp 50                        $ reference impedance, port 1
Rp2   s2a padn 50                        $ reference impedance, port 2
Xt    padp padn tp tn vcm vdd vss rx_term
Cwtp  tp vss {2f*wscale*cspread}         $ route from the termination to the ctle, 10 um, as in rl
Cwtn  tn vss {2f*wscale*cspread}         $ as Cwtp
Vpk1  pk1 0 {vdd}                        $ peaking code and cal = 0, as in rl
Vpk0  pk0 0 {vdd}
Vcal  cal 0 0
Xc    tp tn op on pk1 pk0 cal vbn vdd vss ctle
Clp   op vss {16f*cspread}               $ ctle load: 2 fF route and two T/H inputs (14 fF), as in rl
Cln   on vss {16f*cspread}               $ as Clp
.ac lin 3200 10meg 32g
.control
set wr_singlescale
run
wrdata pad_port1.txt real(v(padp)) imag(v(padp)) real(v(padn)) imag(v(padn))
alter @vs1[acmag] = 0
alter @vs2[acmag] = 1
run
wrdata pad_port2.txt real(v(padp)) imag(v(padp)) real(v(padn)) imag(v(padn))
.endc
.end
