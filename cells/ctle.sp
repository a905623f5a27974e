* ctle: one source-degenerated NMOS differential stage with resistive loads and a 2-bit peaking
* code, with the input cal switches in front of it (cal = 1: inputs cut from the termination,
* gates shorted together and to a common mode made here, so trim never runs on live data and
* the gates never float). outp follows inp.
* Figures in the comments are from the ctle_ac and ctle_cal design benches at tt unless stated.
.subckt ctle inp inn outp outn pk1 pk0 cal vbn vdd vss
* --- cal control: calb = not cal (static; minimum inverter)
Ncip calb cal vdd vdd pmos_slvt l=20n nfin=2
Ncin calb cal vss vss nmos_slvt l=20n nfin=2
* --- series input switches, on while cal = 0: transmission gates at the 0.45 V common mode,
* where the PMOS (Vsg 0.45 V) carries most of the conductance. 48 + 48 fins: about 130 ohm
* (200 ohm at ss), a pole near 70 GHz with the pair's 17 fF gate; their own capacitance is
* counted in the rl deck.
Nsp1 inp cal gp vdd pmos_slvt l=20n nfin=48
Nsn1 inp calb gp vss nmos_slvt l=20n nfin=48
Nsp2 inn cal gn vdd pmos_slvt l=20n nfin=48
Nsn2 inn calb gn vss nmos_slvt l=20n nfin=48
* --- cal short, on while cal = 1: a transmission gate across the gates (8 + 8 fins: with
* +-267 mV data at inp/inn the gates stay within 0.2 uV at tt, 19 uV at ss), and small ones
* to vcmi that set the common mode
Nshp gp calb gn vdd pmos_slvt l=20n nfin=8
Nshn gp cal gn vss nmos_slvt l=20n nfin=8
Ncmp1 gp calb vcmi vdd pmos_slvt l=20n nfin=2
Ncmn1 gp cal vcmi vss nmos_slvt l=20n nfin=2
Ncmp2 gn calb vcmi vdd pmos_slvt l=20n nfin=2
Ncmn2 gn cal vcmi vss nmos_slvt l=20n nfin=2
* vcmi: the termination's own ratio, vdd * 36k/56k = 0.45 V at tt, 12.5 uA; 200 fF keeps it
* quiet while the gates are shorted to it
Rct vdd vcmi {20k*rspread}
Rcb vcmi vss {36k*rspread}
Ccm vcmi vss {200f*cspread}
* --- input pair: slvt, 400 fins at 1.7 mA (4.3 uA a fin, near weak inversion) for gm = 26 mS
* (19 mS at ss) at a Vgs of 0.27 V, leaving the sources near 0.19 V for the tails;
* 17-19 fF of input capacitance a side with Miller and switches
N1 outn gp sp vss nmos_slvt l=20n nfin=400
N2 outp gn sn vss nmos_slvt l=20n nfin=400
* --- split tails: a mirror of vbn (lvt like the bias diode and the PI's tails, 100 fins: 50 x
* the diode, about 0.9 mA a side at a Vds of only 0.19 V) beside a resistor to vss (about
* 0.8 mA). The resistor's share grows as R falls and as the sources rise
* with vdd and vcm, so the drop across the loads keeps the output common mode inside
* 0.40-0.55 V over R +-20% and vdd +-5% (0.44 V ss, 0.48 V tt, 0.53 V ff); a mirror alone
* gave 0.41 V at ss and 0.55 V at ff.
Nt1 sp vbn vss vss nmos_lvt l=20n nfin=100
Nt2 sn vbn vss vss nmos_lvt l=20n nfin=100
Rt1 sp vss {240*rspread}
Rt2 sn vss {240*rspread}
* --- loads: 130 ohm, a 0.22 V drop at tt; with about 30 fF at the output (two T/H, wires,
* drains) the output pole is far above 8 GHz, so the peaked response holds past 20 GHz
RLp vdd outp {130*rspread}
RLn vdd outn {130*rspread}
* --- degeneration. Cs (300 fF) sets the zero and is fixed: no switch stands in its path, so
* nothing limits how well it shorts the sources at 8 GHz (a switch's resistance there cost
* 3 dB of high-frequency gain). The code moves the resistance instead: pk = 3 leaves Rs alone
* (740 ohm: most peaking, DC gain about -2.4 dB); each bit at 0 adds a resistor in parallel,
* which raises the DC gain and leaves the 8 GHz gain almost unchanged.
* Peaking at 8 GHz, pk = 0..3: 6.6, 7.3, 8.2, 9.1 dB (tt).
* (ss 6.6-8.6 dB; ff 5.1-7.7 dB, where R and C at -20% move the zero up).
Rs sp sn {740*rspread}
Cs sp sn {300f*cspread}
* pk0 = 0: 2 x 740 ohm plus the switch in parallel (the smaller step); the switch sits at the
* middle, at the sources' 0.19 V, so its Vgs is 0.5 V: 24 fins, about 250 ohm, a small part of
* the 1.7 kohm path so that the step moves little with the corner
Ra0 sp a0 {740*rspread}
Na0 a0 pk0b b0 vss nmos_slvt l=20n nfin=24
Rb0 b0 sn {740*rspread}
* pk1 = 0: 2 x 360 ohm plus the switch (48 fins, about 120 ohm): the larger step, 840 ohm
Ra1 sp a1 {360*rspread}
Na1 a1 pk1b b1 vss nmos_slvt l=20n nfin=48
Rb1 b1 sn {360*rspread}
* pk inverters (static; minimum size)
Npk0p pk0b pk0 vdd vdd pmos_slvt l=20n nfin=2
Npk0n pk0b pk0 vss vss nmos_slvt l=20n nfin=2
Npk1p pk1b pk1 vdd vdd pmos_slvt l=20n nfin=2
Npk1n pk1b pk1 vss vss nmos_slvt l=20n nfin=2
* local wire load on every internal net
Cw1 calb vss {0.15f*wscale*cspread}
Cw2 gp vss {0.15f*wscale*cspread}
Cw3 gn vss {0.15f*wscale*cspread}
Cw4 vcmi vss {0.15f*wscale*cspread}
Cw5 sp vss {0.15f*wscale*cspread}
Cw6 sn vss {0.15f*wscale*cspread}
Cw7 a0 vss {0.15f*wscale*cspread}
Cw8 b0 vss {0.15f*wscale*cspread}
Cw9 a1 vss {0.15f*wscale*cspread}
Cw10 b1 vss {0.15f*wscale*cspread}
Cw11 pk0b vss {0.15f*wscale*cspread}
Cw12 pk1b vss {0.15f*wscale*cspread}
.ends ctle
