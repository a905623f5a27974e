* ---- helpers (prefixed clkgen_) ----
.subckt clkgen_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=1  $ divider logic, minimum
Nn y a vss vss nmos_lvt l=20n nfin=1  $ as Np
.ends clkgen_inv
.subckt clkgen_nand2 a b y vdd vss
Np1 y a vdd vdd pmos_lvt l=20n nfin=1  $ divider logic, minimum
Np2 y b vdd vdd pmos_lvt l=20n nfin=3  $ b is rstn wherever used: the reset pull-up, 3 fins so reset wins over the flip-flop's loops (gmin stepping failed with 1)
Nn1 y a x vss nmos_lvt l=20n nfin=2  $ two in series: twice the fins
Nn2 x b vss vss nmos_lvt l=20n nfin=2  $ as Nn1
Npx x b vdd vdd pmos_lvt l=20n nfin=1  $ holds the stack node in reset, not left between two off devices; off in use
Cx x vss {0.15f*wscale*cspread}  $ wire
.ends clkgen_nand2
.subckt clkgen_dffr d ck q qb rstn vdd vss
Xck ck ckb vdd vss clkgen_inv  $ local inverted clock
Nt1n d ckb m1 vss nmos_lvt l=20n nfin=1  $ master input gate, transparent while ck = 0
Nt1p d ck m1 vdd pmos_lvt l=20n nfin=1  $ as Nt1n
Xm2 m1 rstn m2 vdd vss clkgen_nand2  $ master: rstn = 0 forces m2 = 1 at any clock level, so no metastable operating point
Xm3 m2 m3 vdd vss clkgen_inv  $ master feedback
Nt2n m3 ck m1 vss nmos_lvt l=20n nfin=1  $ master keeper gate
Nt2p m3 ckb m1 vdd pmos_lvt l=20n nfin=1  $ as Nt2n
Nt3n m2 ck s1 vss nmos_lvt l=20n nfin=1  $ slave input gate, transparent while ck = 1
Nt3p m2 ckb s1 vdd pmos_lvt l=20n nfin=1  $ as Nt3n
Xs2 s1 s2 vdd vss clkgen_inv  $ slave
Xqb s2 rstn qb vdd vss clkgen_nand2  $ rstn = 0 forces qb = 1, q = 0, at any clock level
Xq qb q vdd vss clkgen_inv  $ q output
Nt4n qb ckb s1 vss nmos_lvt l=20n nfin=1  $ slave keeper gate
Nt4p qb ck s1 vdd pmos_lvt l=20n nfin=1  $ as Nt4n
Cckb ckb vss {0.15f*wscale*cspread}  $ wire
Cm1 m1 vss {0.15f*wscale*cspread}  $ wire
Cm2 m2 vss {0.15f*wscale*cspread}  $ wire
Cm3 m3 vss {0.15f*wscale*cspread}  $ wire
Cs1 s1 vss {0.15f*wscale*cspread}  $ wire
Cs2 s2 vss {0.15f*wscale*cspread}  $ wire
.ends clkgen_dffr
.subckt clkgen_linu in y rstn vdd vss
Cc in a {20f*cspread}  $ AC coupling: a rests at this stage's own trip point, so no offset before it reaches the decision
Rf a y {20k*rspread}  $ self-bias; 10 kohm loaded the output enough to take a third of the gain
Np y a vdd vdd pmos_slvt l=20n nfin=8  $ slvt: about 56 uA at the trip point at ss, gain 3 at 8 GHz (lvt, 4 fins, 10 kohm: 1.0)
Nn y a vss vss nmos_slvt l=20n nfin=8  $ as Np
Nru a rstn vdd vdd pmos_lvt l=20n nfin=1  $ reset: a 0.39-0.48 V, y at 30-80 mV; off in use
Ca a vss {0.15f*wscale*cspread}  $ wire
.ends clkgen_linu
.subckt clkgen_lind in y rst vdd vss
Cc in a {20f*cspread}  $ as clkgen_linu
Rf a y {20k*rspread}  $ as clkgen_linu
Np y a vdd vdd pmos_slvt l=20n nfin=8  $ as clkgen_linu
Nn y a vss vss nmos_slvt l=20n nfin=8  $ as clkgen_linu
Nrd a rst vss vss nmos_lvt l=20n nfin=1  $ reset the other way: a 0.16-0.20 V, y 0.59-0.69 V; the previous stage's rise at release kicks a towards its trip point, not past it; off in use
Ca a vss {0.15f*wscale*cspread}  $ wire
.ends clkgen_lind
.subckt clkgen_sat in y ck rstn vdd vss
Cc in a {20f*cspread}  $ AC coupling, as clkgen_linu
Rf a ck {8k*rspread}  $ self-bias from the chain's own clock: the loop holds the clock's mean at this stage's trip point, so the drivers' duty error is divided by 1 + vdd/(pi A); 0.2 ns with a's 25 fF
Np y a vdd vdd pmos_slvt l=20n nfin=12  $ the first saturating stage, about 0.15 V of input at ss; 12:8 puts the clock's duty at 50.2-50.8% at the three corners
Nn y a vss vss nmos_slvt l=20n nfin=8  $ as Np
Nru a rstn vdd vdd pmos_lvt l=20n nfin=4  $ reset: holds a at 0.47-0.58 V against Rf to the low clock, y within 50 mV of ground; with 1 fin a rested at its trip point
Ca a vss {0.15f*wscale*cspread}  $ wire
.ends clkgen_sat
.subckt clkgen_drv a y vdd vss
Np1 b a vdd vdd pmos_lvt l=20n nfin=18  $ lvt: the loop holds the clock's mean, so its trip point need not match the sat stage's; with slvt here the ff timing deck stopped at a clock edge (time step too small)
Nn1 b a vss vss nmos_lvt l=20n nfin=12  $ as Np1
Np2 y b vdd vdd pmos_lvt l=20n nfin=35  $ the clock line: the T/Hs, slicers, dfe_sel, demux and divider; 25 fins gave slower edges, and a T/H switch's 15 mV moves its instant by 15 mV over the edge's slope
Nn2 y b vss vss nmos_lvt l=20n nfin=28  $ P:N 5:4 as before, so doubled wires move the duty little
Cb b vss {0.15f*wscale*cspread}  $ wire
.ends clkgen_drv

.subckt clkgen inp inn rstn ck0 ck180 ck4 ck2 clk1g ckr vdd vss
* ---- CML to CMOS, one chain a side (doc/pi.md, the clock path's budget): two AC-coupled linear
* stages, each self-biased at its own trip point, then the first saturating stage, self-biased from
* the chain's clock, and the driver. No stage is DC-coupled to another's offset before the decision ----
Xrst rstn rst vdd vss clkgen_inv  $ active-high reset for the stages reset low
Xl1p inn a1p rstn vdd vss clkgen_linu  $ ck0's chain: inn inverted five times, in phase with inp
Xl2p a1p a2p rst vdd vss clkgen_lind
Xs3p a2p a3p ck0 rstn vdd vss clkgen_sat
Xd0 a3p ck0 vdd vss clkgen_drv
Xl1n inp a1n rstn vdd vss clkgen_linu  $ ck180's chain, as ck0's from inp
Xl2n a1n a2n rst vdd vss clkgen_lind
Xs3n a2n a3n ck180 rstn vdd vss clkgen_sat
Xd180 a3n ck180 vdd vss clkgen_drv
* ---- dividers: ck4 toggles on ck0's rise, ck2 on ck4's, clk1g on ck2's ----
Xf4 q4b ck0 q4 q4b rstn vdd vss clkgen_dffr  $ /2 of ck0, q4 = 0 in reset
Xf2 q2b q4 q2 q2b rstn vdd vss clkgen_dffr  $ as Xf4, of q4
Xf1 q1b q2 q1 q1b rstn vdd vss clkgen_dffr  $ as Xf4, of q2
Xb4a q4 q4x vdd vss clkgen_inv  $ ck4 buffer, first stage
Np4 ck4 q4x vdd vdd pmos_lvt l=20n nfin=6  $ 8 fF of demux pins and wire; 3 fins gave 0.03-0.62 V triangles at ss, wires x2
Nn4 ck4 q4x vss vss nmos_lvt l=20n nfin=6  $ as Np4
Xb2a q2 q2x vdd vss clkgen_inv  $ ck2 buffer, first stage
Np2 ck2 q2x vdd vdd pmos_lvt l=20n nfin=6  $ as ck4's
Nn2 ck2 q2x vss vss nmos_lvt l=20n nfin=6  $ as ck4's
Xb1a q1 q1x vdd vss clkgen_inv  $ clk1g buffer, first stage
Np1 clk1g q1x vdd vdd pmos_lvt l=20n nfin=3  $ the logic's clock pin and 4 fF of wire
Nn1 clk1g q1x vss vss nmos_lvt l=20n nfin=3  $ as Np1
Xbra q1 qrx vdd vss clkgen_inv  $ ckr buffer, first stage
Npr ckr qrx vdd vdd pmos_lvt l=20n nfin=2  $ the PI's local clock buffer and wire
Nnr ckr qrx vss vss nmos_lvt l=20n nfin=2  $ as Npr
* ---- wire load on every internal net ----
Crst rst vss {0.15f*wscale*cspread}  $ wire
Ca1p a1p vss {0.15f*wscale*cspread}  $ wire
Ca2p a2p vss {0.15f*wscale*cspread}  $ wire
Ca3p a3p vss {0.15f*wscale*cspread}  $ wire
Ca1n a1n vss {0.15f*wscale*cspread}  $ wire
Ca2n a2n vss {0.15f*wscale*cspread}  $ wire
Ca3n a3n vss {0.15f*wscale*cspread}  $ wire
Cq4 q4 vss {0.15f*wscale*cspread}  $ wire
Cq4b q4b vss {0.15f*wscale*cspread}  $ wire
Cq2 q2 vss {0.15f*wscale*cspread}  $ wire
Cq2b q2b vss {0.15f*wscale*cspread}  $ wire
Cq1 q1 vss {0.15f*wscale*cspread}  $ wire
Cq1b q1b vss {0.15f*wscale*cspread}  $ wire
Cq4x q4x vss {0.15f*wscale*cspread}  $ wire
Cq2x q2x vss {0.15f*wscale*cspread}  $ wire
Cq1x q1x vss {0.15f*wscale*cspread}  $ wire
Cqrx qrx vss {0.15f*wscale*cspread}  $ wire
.ends clkgen
