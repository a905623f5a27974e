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
.subckt clkgen_rx in y rstn vdd vss
Cc in a {20f*cspread}  $ AC coupling: a rests at its own trip point, whatever the PI's common mode; 96% of the swing passes
Rf a y {10k*rspread}  $ self-bias; 10 kohm x 21 fF: 0.2 ns, settled within four cycles of reset; 8 GHz passes
Np y a vdd vdd pmos_lvt l=20n nfin=4  $ 8 GHz gain 2 at tt; with 2 fins Rf (8 kohm at R -20%) fed forward enough to cancel it: ck0 40% at ss
Nn y a vss vss nmos_lvt l=20n nfin=4  $ as Np
Nra a rstn vdd vdd pmos_lvt l=20n nfin=1  $ reset: a 0.38-0.49 V, y 0.06-0.24 V, the stages after at the rails; 1 fin: 3 held ck0 irregular to 1.6 ns at ss, wires x2; off in use
Ca a vss {0.15f*wscale*cspread}  $ wire
.ends clkgen_rx
.subckt clkgen_drv a y rstn vdd vss
Np1 b a vdd vdd pmos_lvt l=20n nfin=7  $ 7 P against 9 + 10 N: duty 49.7-51.0% at the corners and crossings (5 against 10 + 10: 52.6% at tt)
Npr b rstn vdd vdd pmos_lvt l=20n nfin=1  $ reset: ck0 = ck180 = 0 (LR-2), gated on a full swing (on a gain stage 15-18 mV of offset stuck ck0 at ss); off in use
Nn1 b a xr vss nmos_lvt l=20n nfin=9  $ in series with Nnr: with Np1, the trip point for 50% duty
Nnr xr rstn vss vss nmos_lvt l=20n nfin=10  $ reset: opens the pull-down; 10 fins, on in use
Npx xr rstn vdd vdd pmos_lvt l=20n nfin=1  $ holds the stack node in reset; off in use
Cxr xr vss {0.15f*wscale*cspread}  $ wire
Np2 y b vdd vdd pmos_lvt l=20n nfin=25  $ rail to rail at ss with doubled wires (16 fins: 0.01-0.64 V of 0.665); P:N 5:4, so doubled wires move the duty half as much as 8:7 did
Nn2 y b vss vss nmos_lvt l=20n nfin=20  $ with Np2
Cb b vss {0.15f*wscale*cspread}  $ wire
.ends clkgen_drv

.subckt clkgen inp inn rstn ck0 ck180 ck4 ck2 clk1g ckr vdd vss
* ---- CML to CMOS: two identical chains, no cross-coupled pair (it sat at its metastable point
* at the self-biased operating point), so the edges stay complementary ----
Xrxp inp ap rstn vdd vss clkgen_rx  $ self-biased first stage, inp's chain
Xrxn inn an rstn vdd vss clkgen_rx  $ as Xrxp, inn's chain
Np2p bp ap vdd vdd pmos_lvt l=20n nfin=2  $ second gain stage: at its input's trip point too
Nn2p bp ap vss vss nmos_lvt l=20n nfin=2  $ as Np2p
Np2n bn an vdd vdd pmos_lvt l=20n nfin=2  $ as Np2p
Nn2n bn an vss vss nmos_lvt l=20n nfin=2  $ as Np2p
Np3p cp bp vdd vdd pmos_lvt l=20n nfin=2  $ third stage: rail to rail from 0.1 V of input swing
Nn3p cp bp vss vss nmos_lvt l=20n nfin=2  $ as Np3p
Np3n cn bn vdd vdd pmos_lvt l=20n nfin=2  $ as Np3p
Nn3n cn bn vss vss nmos_lvt l=20n nfin=2  $ as Np3p
* ---- clock buffers ----
Xd0 cn ck0 rstn vdd vss clkgen_drv  $ cn is inn inverted three times, so ck0 (two more) is in phase with inp
Xd180 cp ck180 rstn vdd vss clkgen_drv  $ as Xd0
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
Cap ap vss {0.15f*wscale*cspread}  $ wire
Can an vss {0.15f*wscale*cspread}  $ wire
Cbp bp vss {0.15f*wscale*cspread}  $ wire
Cbn bn vss {0.15f*wscale*cspread}  $ wire
Ccp cp vss {0.15f*wscale*cspread}  $ wire
Ccn cn vss {0.15f*wscale*cspread}  $ wire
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
