* clkgen: CML-to-CMOS from the PI, 8 GHz CMOS buffers ck0/ck180, /2 /4 /8 with reset, ckr.
*
* inp/inn: the PI's CML output (any common mode: AC-coupled here). ck0 is in phase with inp.
* rstn = 0 holds every divider with q = 0 (ck4 = ck2 = clk1g = ckr = 0) at any clock level,
* and ck0 = ck180 = 0: nothing clocked by them sits half open at the operating point.
* ck4 toggles on rising ck0, ck2 on rising ck4, clk1g on rising ck2; ckr = clk1g buffered.
* Loads assumed: ck0, ck180 30 fF each; ck4, ck2 8 fF; clk1g 6 fF; ckr the PI's register.

* ---- helpers (prefixed clkgen_) ----
.subckt clkgen_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=1  $ divider logic, minimum
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends clkgen_inv
.subckt clkgen_nand2 a b y vdd vss
Np1 y a vdd vdd pmos_lvt l=20n nfin=1  $ divider logic, minimum
Np2 y b vdd vdd pmos_lvt l=20n nfin=3  $ b is rstn wherever used: the reset pull-up, 3 fins so reset wins over the flip-flop's loops (gmin stepping failed with 1)
Nn1 y a x vss nmos_lvt l=20n nfin=2  $ two in series: twice the fins
Nn2 x b vss vss nmos_lvt l=20n nfin=2
Npx x b vdd vdd pmos_lvt l=20n nfin=1  $ holds the stack node in reset, not left between two off devices; off in use
Cx x vss {0.15f*wscale*cspread}
.ends clkgen_nand2
* positive-edge flip-flop with active-low reset to q = 0; no metastable operating point:
* with rstn = 0 both latches are forced whatever the clock level.
.subckt clkgen_dffr d ck q qb rstn vdd vss
Xck ck ckb vdd vss clkgen_inv
Nt1n d ckb m1 vss nmos_lvt l=20n nfin=1  $ master input gate, transparent while ck = 0
Nt1p d ck m1 vdd pmos_lvt l=20n nfin=1
Xm2 m1 rstn m2 vdd vss clkgen_nand2
Xm3 m2 m3 vdd vss clkgen_inv
Nt2n m3 ck m1 vss nmos_lvt l=20n nfin=1  $ master keeper gate
Nt2p m3 ckb m1 vdd pmos_lvt l=20n nfin=1
Nt3n m2 ck s1 vss nmos_lvt l=20n nfin=1  $ slave input gate, transparent while ck = 1
Nt3p m2 ckb s1 vdd pmos_lvt l=20n nfin=1
Xs2 s1 s2 vdd vss clkgen_inv
Xqb s2 rstn qb vdd vss clkgen_nand2
Xq qb q vdd vss clkgen_inv
Nt4n qb ckb s1 vss nmos_lvt l=20n nfin=1  $ slave keeper gate
Nt4p qb ck s1 vdd pmos_lvt l=20n nfin=1
Cckb ckb vss {0.15f*wscale*cspread}
Cm1 m1 vss {0.15f*wscale*cspread}
Cm2 m2 vss {0.15f*wscale*cspread}
Cm3 m3 vss {0.15f*wscale*cspread}
Cs1 s1 vss {0.15f*wscale*cspread}
Cs2 s2 vss {0.15f*wscale*cspread}
.ends clkgen_dffr
* self-biased input inverter behind a coupling capacitor: its input rests at its own trip point,
* so a symmetric CML swing gives 50% duty whatever the PI's common mode.
.subckt clkgen_rx in y rstn vdd vss
Cc in a {20f*cspread}  $ 20 fF against about 1 fF of gate: 95% of the swing passes
Rf a y {10k*rspread}  $ 10 kohm x 21 fF: 0.2 ns, settles within the first two ns; 8 GHz passes
Np y a vdd vdd pmos_lvt l=20n nfin=2  $ gain about 5 at the trip point from 0.15-0.2 V of swing
Nn y a vss vss nmos_lvt l=20n nfin=2
Nra a rstn vdd vdd pmos_lvt l=20n nfin=3  $ reset: a at 0.55-0.63 V against Rf, y at 0.16-0.19 V, off their trip points, the stages after at rails (1 fin: a 0.43 V at ss); off in use
Ca a vss {0.15f*wscale*cspread}
.ends clkgen_rx
* 8 GHz buffer from the third gain stage to a 30 fF clock line; its first stage is a NAND with
* rstn, so ck0 = ck180 = 0 in reset (LR-2). Gated here, on a full-swing input, it adds no offset
* to the chain; gated at the second stage (4 + 4 fins in series) its trip point sat 15-18 mV
* below the self-biased stage's and ck0 stuck high at ss.
.subckt clkgen_drv a y rstn vdd vss
Np1 b a vdd vdd pmos_lvt l=20n nfin=5  $ taper about 4.5x into the last stage; the third gain stage sees 15 fins
Npr b rstn vdd vdd pmos_lvt l=20n nfin=1  $ reset pull-up, off in use
Nn1 b a xr vss nmos_lvt l=20n nfin=10  $ two in series at twice the fins: a 5-fin pull-down
Nnr xr rstn vss vss nmos_lvt l=20n nfin=10
Npx xr rstn vdd vdd pmos_lvt l=20n nfin=1  $ holds the stack node in reset; off in use
Cxr xr vss {0.15f*wscale*cspread}
Np2 y b vdd vdd pmos_lvt l=20n nfin=24  $ rail to rail at ss with doubled wires (16 fins: 0.01-0.64 V of 0.665); P:N 8:7 as 16/14 for 50% duty
Nn2 y b vss vss nmos_lvt l=20n nfin=21  $ with Np2
Cb b vss {0.15f*wscale*cspread}
.ends clkgen_drv

.subckt clkgen inp inn rstn ck0 ck180 ck4 ck2 clk1g ckr vdd vss
* ---- CML to CMOS ----
Xrxp inp ap rstn vdd vss clkgen_rx
Xrxn inn an rstn vdd vss clkgen_rx
Np2p bp ap vdd vdd pmos_lvt l=20n nfin=2  $ second gain stage: at its input's trip point too
Nn2p bp ap vss vss nmos_lvt l=20n nfin=2
Np2n bn an vdd vdd pmos_lvt l=20n nfin=2
Nn2n bn an vss vss nmos_lvt l=20n nfin=2
Np3p cp bp vdd vdd pmos_lvt l=20n nfin=2  $ third stage: rail to rail from 0.1 V of input swing
Nn3p cp bp vss vss nmos_lvt l=20n nfin=2
Np3n cn bn vdd vdd pmos_lvt l=20n nfin=2
Nn3n cn bn vss vss nmos_lvt l=20n nfin=2
* no cross-coupled pair: at the self-biased operating point it sat at its metastable point and
* the operating point failed to converge; the two chains are identical, so the edges stay
* complementary.
* ---- clock buffers: cn is inn inverted three times, so ck0 (two more) is in phase with inp ----
Xd0 cn ck0 rstn vdd vss clkgen_drv
Xd180 cp ck180 rstn vdd vss clkgen_drv
* ---- dividers ----
Xf4 q4b ck0 q4 q4b rstn vdd vss clkgen_dffr
Xf2 q2b q4 q2 q2b rstn vdd vss clkgen_dffr
Xf1 q1b q2 q1 q1b rstn vdd vss clkgen_dffr
Xb4a q4 q4x vdd vss clkgen_inv
Np4 ck4 q4x vdd vdd pmos_lvt l=20n nfin=6  $ 8 fF of demux pins and wire; 3 fins gave 0.03-0.62 V triangles at ss, wires x2
Nn4 ck4 q4x vss vss nmos_lvt l=20n nfin=6
Xb2a q2 q2x vdd vss clkgen_inv
Np2 ck2 q2x vdd vdd pmos_lvt l=20n nfin=6  $ as ck4's
Nn2 ck2 q2x vss vss nmos_lvt l=20n nfin=6
Xb1a q1 q1x vdd vss clkgen_inv
Np1 clk1g q1x vdd vdd pmos_lvt l=20n nfin=3  $ the logic's clock pin and 4 fF of wire
Nn1 clk1g q1x vss vss nmos_lvt l=20n nfin=3
Xbra q1 qrx vdd vss clkgen_inv
Npr ckr qrx vdd vdd pmos_lvt l=20n nfin=2  $ the PI's local clock buffer and wire
Nnr ckr qrx vss vss nmos_lvt l=20n nfin=2
* ---- wire load on every internal net ----
Cap ap vss {0.15f*wscale*cspread}
Can an vss {0.15f*wscale*cspread}
Cbp bp vss {0.15f*wscale*cspread}
Cbn bn vss {0.15f*wscale*cspread}
Ccp cp vss {0.15f*wscale*cspread}
Ccn cn vss {0.15f*wscale*cspread}
Cq4 q4 vss {0.15f*wscale*cspread}
Cq4b q4b vss {0.15f*wscale*cspread}
Cq2 q2 vss {0.15f*wscale*cspread}
Cq2b q2b vss {0.15f*wscale*cspread}
Cq1 q1 vss {0.15f*wscale*cspread}
Cq1b q1b vss {0.15f*wscale*cspread}
Cq4x q4x vss {0.15f*wscale*cspread}
Cq2x q2x vss {0.15f*wscale*cspread}
Cq1x q1x vss {0.15f*wscale*cspread}
Cqrx qrx vss {0.15f*wscale*cspread}
.ends clkgen
