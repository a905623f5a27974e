slicer_ckq: clk-to-q at 15 mV, supply current and input capacitance of one slicer
* Input: +-15 mV differential, alternating each clock cycle (changing during the reset
* phase), common mode 0.45 V, 50 ohm a side. Code 256 (zero threshold).
* Clock: 8 GHz from a two-inverter CMOS buffer (15 ps edged source) through 6 fF of wire,
* sized like a clkgen output stage so the edge holds up with the wires doubled.
* q and qb each drive 1 fF of wire and two inverter gates (the dfe_sel-like load).
* The slicer has its own supply (vdds) for its current; the bench's buffers and loads do not.
* clk-to-q: from ck at vdd/2 rising to q at vdd/2, both q edges.
* Input capacitance: 1 GHz AC on inp with the clock held low (reset) and high (evaluation).
.include header.spice
.include cells.spice
.param cm=0.45 vdif=0.015
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
Vss vss 0 0
Vckr ckr 0 pulse(0 {vdd} 0 15p 15p 47.5p 125p)
Nb1p ckx ckr vdd vdd pmos_lvt l=20n nfin=4
Nb1n ckx ckr vss vss nmos_lvt l=20n nfin=3
Nb2p ck ckx vdd vdd pmos_lvt l=20n nfin=12
Nb2n ck ckx vss vss nmos_lvt l=20n nfin=8
Cwck ck vss {6f*wscale*cspread}
Cwckx ckx vss {0.15f*wscale*cspread}
* input: -15 mV, then +15 mV from 100 ps, toggling every 125 ps (in the reset phase)
Vip sp 0 pulse({cm-vdif/2} {cm+vdif/2} 100p 10p 10p 115p 250p) ac 1
Vin sn 0 pulse({cm+vdif/2} {cm-vdif/2} 100p 10p 10p 115p 250p)
Rip sp inp {50*rspread}
Rin sn inn {50*rspread}
Cip inp vss {1f*wscale*cspread}
Cin inn vss {1f*wscale*cspread}
Xs inp inn ck q qb vdds vss vss vss vss vss vss vss vss vdds vdds vss slicer
Cwq q vss {1f*wscale*cspread}
Cwqb qb vss {1f*wscale*cspread}
Nlq1p lq1 q vdd vdd pmos_lvt l=20n nfin=2
Nlq1n lq1 q vss vss nmos_lvt l=20n nfin=2
Nlq2p lq2 q vdd vdd pmos_lvt l=20n nfin=2
Nlq2n lq2 q vss vss nmos_lvt l=20n nfin=2
Nlb1p lb1 qb vdd vdd pmos_lvt l=20n nfin=2
Nlb1n lb1 qb vss vss nmos_lvt l=20n nfin=2
Nlb2p lb2 qb vdd vdd pmos_lvt l=20n nfin=2
Nlb2n lb2 qb vss vss nmos_lvt l=20n nfin=2
Clq1 lq1 vss {0.15f*wscale*cspread}
Clq2 lq2 vss {0.15f*wscale*cspread}
Clb1 lb1 vss {0.15f*wscale*cspread}
Clb2 lb2 vss {0.15f*wscale*cspread}
.control
set noaskquit
let vs = @vdd[dc]
let vh = vs/2
tran 0.5p 2.1n
meas tran ckq_rise trig v(ck) val=$&vh rise=1 td=1.05n targ v(q) val=$&vh rise=1 td=1.05n
meas tran ckq_fall trig v(ck) val=$&vh rise=1 td=1.26n targ v(q) val=$&vh fall=1 td=1.26n
meas tran ckqb_rise trig v(ck) val=$&vh rise=1 td=1.26n targ v(qb) val=$&vh rise=1 td=1.26n
meas tran idd avg i(vdds) from=1.0n to=2.0n
let ckq_rise_ps = ckq_rise*1e12
let ckq_fall_ps = ckq_fall*1e12
let ckqb_rise_ps = ckqb_rise*1e12
let p_uw = -idd*vs*1e6
echo "ckq_rise_ps" $&ckq_rise_ps "ckq_fall_ps" $&ckq_fall_ps "ckqb_rise_ps" $&ckqb_rise_ps
echo "slicer_power_uW" $&p_uw
ac lin 1 1g 1g
let cin_reset = imag(-i(vip))/(2*pi*1e9) - @cip[capacitance]
let cr = cin_reset*1e15
echo "cin_fF_reset" $&cr
alter @vckr[pulse] = [ 0.7 0.7 0 15p 15p 47.5p 125p ]
ac lin 1 1g 1g
let cin_eval = imag(-i(vip))/(2*pi*1e9) - @cip[capacitance]
let ce = cin_eval*1e15
echo "cin_fF_evaluate" $&ce
.endc
.end
