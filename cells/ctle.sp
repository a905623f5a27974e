.subckt ctle inp inn outp outn pk1 pk0 cal vbn vdd vss
* ---- cal control ----
Ncip calb cal vdd vdd pmos_slvt l=20n nfin=2  $ calb = not cal: static, minimum inverter
Ncin calb cal vss vss nmos_slvt l=20n nfin=2  $ as Ncip
* ---- series input switches, on while cal = 0 ----
Nsp1 inp cal gp vdd pmos_slvt l=20n nfin=48  $ TG at the 0.45 V common mode, PMOS (Vsg 0.45 V) carries most; 48 + 48 fins: 130 ohm (200 at ss), pole near 70 GHz with the pair's 17 fF
Nsn1 inp calb gp vss nmos_slvt l=20n nfin=48  $ as Nsp1; the switches' own capacitance is counted in the rl deck
Nsp2 inn cal gn vdd pmos_slvt l=20n nfin=48  $ as Nsp1
Nsn2 inn calb gn vss nmos_slvt l=20n nfin=48  $ as Nsn1
* ---- cal short, on while cal = 1 ----
Nshp gp calb gn vdd pmos_slvt l=20n nfin=8  $ TG across the gates, 8 + 8 fins: with +-267 mV at inp/inn the gates stay within 0.2 uV (19 uV at ss)
Nshn gp cal gn vss nmos_slvt l=20n nfin=8  $ as Nshp
Ncmp1 gp calb vcmi vdd pmos_slvt l=20n nfin=2  $ small TG to vcmi: sets the shorted gates' common mode
Ncmn1 gp cal vcmi vss nmos_slvt l=20n nfin=2  $ as Ncmp1
Ncmp2 gn calb vcmi vdd pmos_slvt l=20n nfin=2  $ as Ncmp1
Ncmn2 gn cal vcmi vss nmos_slvt l=20n nfin=2  $ as Ncmp1
Rct vdd vcmi {20k*rspread}  $ vcmi: the termination's own ratio, vdd * 36k/56k = 0.45 V at tt, 12.5 uA
Rcb vcmi vss {36k*rspread}  $ as Rct
Ccm vcmi vss {200f*cspread}  $ keeps vcmi quiet while the gates are shorted to it
* ---- input pair ----
N1 outn gp sp vss nmos_slvt l=20n nfin=400  $ slvt, 400 fins at 1.7 mA (4.3 uA a fin, near weak inversion): gm 26 mS (19 at ss) at Vgs 0.27 V, sources near 0.19 V; 17-19 fF in a side
N2 outp gn sn vss nmos_slvt l=20n nfin=400  $ as N1
* ---- split tails: a mirror beside a resistor keeps the output common mode in 0.40-0.55 V ----
Nt1 sp vbn vss vss nmos_lvt l=20n nfin=100  $ mirror of vbn, lvt like the bias diode; 100 fins (50 x the diode): about 0.9 mA a side at a Vds of only 0.19 V
Nt2 sn vbn vss vss nmos_lvt l=20n nfin=100  $ as Nt1
Rt1 sp vss {240*rspread}  $ about 0.8 mA; its share grows as R falls and the sources rise: 0.44/0.48/0.53 V out at ss/tt/ff (mirror alone 0.41 ss, 0.55 ff)
Rt2 sn vss {240*rspread}  $ as Rt1
* ---- loads ----
RLp vdd outp {130*rspread}  $ 0.22 V drop at tt; with about 30 fF out (two T/H, wires, drains) the pole is far above 8 GHz: peaking holds past 20 GHz
RLn vdd outn {130*rspread}  $ as RLp
* ---- degeneration: the zero fixed, the code moves the resistance ----
Rs sp sn {740*rspread}  $ pk = 3 alone: most peaking, DC gain about -2.4 dB
Cs sp sn {300f*cspread}  $ the zero; no switch in its path (a switch there cost 3 dB at 8 GHz)
Ra0 sp a0 {740*rspread}  $ pk0 = 0: 2 x 740 ohm plus the switch across Rs, the smaller step
Na0 a0 pk0b b0 vss nmos_slvt l=20n nfin=24  $ at the middle (0.19 V), Vgs 0.5 V; 24 fins: about 250 ohm, small in the 1.7 kohm path, so the step moves little with corner
Rb0 b0 sn {740*rspread}  $ as Ra0
Ra1 sp a1 {360*rspread}  $ pk1 = 0: 2 x 360 ohm plus the switch, 840 ohm: the larger step
Na1 a1 pk1b b1 vss nmos_slvt l=20n nfin=48  $ 48 fins: about 120 ohm
Rb1 b1 sn {360*rspread}  $ as Ra1
Npk0p pk0b pk0 vdd vdd pmos_slvt l=20n nfin=2  $ pk inverters: static, minimum
Npk0n pk0b pk0 vss vss nmos_slvt l=20n nfin=2  $ as Npk0p
Npk1p pk1b pk1 vdd vdd pmos_slvt l=20n nfin=2  $ as Npk0p
Npk1n pk1b pk1 vss vss nmos_slvt l=20n nfin=2  $ as Npk0p
* ---- wire load on every internal net ----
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
