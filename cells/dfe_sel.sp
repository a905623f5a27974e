* ---- helpers (prefixed dfe_sel_) ----
.subckt dfe_sel_inv a y vdd vss nf=2
Np y a vdd vdd pmos_lvt l=20n nfin={nf}
Nn y a vss vss nmos_lvt l=20n nfin={nf}
.ends dfe_sel_inv

* y = !((a1 & a2) | (b1 & b2))
.subckt dfe_sel_aoi22 a1 a2 b1 b2 y vdd vss
Npa1 p1 a1 vdd vdd pmos_lvt l=20n nfin=2  $ nfin 2 in the two-high stacks: near an nfin=1 inverter
Npa2 p1 a2 vdd vdd pmos_lvt l=20n nfin=2
Npb1 y b1 p1 vdd pmos_lvt l=20n nfin=2
Npb2 y b2 p1 vdd pmos_lvt l=20n nfin=2
Nna1 y a1 n1 vss nmos_lvt l=20n nfin=2  $ a1/b1 next to the output: the late (data) inputs go there
Nna2 n1 a2 vss vss nmos_lvt l=20n nfin=2
Nnb1 y b1 n2 vss nmos_lvt l=20n nfin=2  $ as Nna1
Nnb2 n2 b2 vss vss nmos_lvt l=20n nfin=2
Cp1 p1 vss {0.15f*wscale*cspread}
Cn1 n1 vss {0.15f*wscale*cspread}
Cn2 n2 vss {0.15f*wscale*cspread}
.ends dfe_sel_aoi22

* latch: q = !db, transparent while ck = 1 (ckb = 0); q and x (= !q) feed only the other path's select and the keeper
.subckt dfe_sel_lat db ck ckb q x out rstn vdd vss
Ntn db ck x vss nmos_lvt l=20n nfin=2  $ input TG, nfin 2: drives the loop inverter, the keeper and one AOI22 input
Ntp db ckb x vdd pmos_lvt l=20n nfin=2  $ as Ntn
Nop q x vdd vdd pmos_lvt l=20n nfin=2  $ loop inverter, nfin 2: the other path's AOI22 input (nfin 2 pair), the keeper, the buffer
Non q x vss vss nmos_lvt l=20n nfin=2  $ as Nop
Nrx x rstn vdd vdd pmos_lvt l=20n nfin=1  $ reset: x = 1, q = 0 whatever the select (forcing the data through frc left a ring); off in use
Nkp1 kp q vdd vdd pmos_lvt l=20n nfin=1  $ keeper: clocked inverter q -> x, on while ck = 0; nfin 1 so the TG overrides it at once
Nkp2 x ck kp vdd pmos_lvt l=20n nfin=1  $ as Nkp1
Nkn2 x ckb kn vss nmos_lvt l=20n nfin=1  $ as Nkp1
Nkn1 kn q vss vss nmos_lvt l=20n nfin=1  $ as Nkp1
Nb1p qb q vdd vdd pmos_lvt l=20n nfin=1  $ output buffer off the loop (q driving the wire failed at ss, wires x2): nfin 1
Nb1n qb q vss vss nmos_lvt l=20n nfin=1  $ as Nb1p
Nb2p out qb vdd vdd pmos_lvt l=20n nfin=3  $ then nfin 3 into the demux input and up to 5 fF of wire
Nb2n out qb vss vss nmos_lvt l=20n nfin=3  $ as Nb2p
Ckp kp vss {0.15f*wscale*cspread}
Ckn kn vss {0.15f*wscale*cspread}
Cqb qb vss {0.15f*wscale*cspread}
.ends dfe_sel_lat

.subckt dfe_sel dhe dle dho dlo ee eo frc fval rstn ck0 ck180 de do ye yo vdd vss
* ---- force decode, static, off the loop ----
Xfvi fval fvalb vdd vss dfe_sel_inv nf=1
Xfrc1 frc fvalb vss vss flb vdd vss dfe_sel_aoi22  $ NAND2 (b inputs at vss): fl = frc & !fval makes dh' = dl
Xfrc2 frc fval vss vss fhb vdd vss dfe_sel_aoi22  $ fh = frc & fval makes dl' = dh
Xfl flb fl vdd vss dfe_sel_inv nf=1
Xfh fhb fh vdd vss dfe_sel_inv nf=1
* ---- data-side force muxes, AOI22 + inverter each: dh' = fl ? dl : dh, dl' = fh ? dh : dl ----
Xfhe1 dle fl dhe flb dheb vdd vss dfe_sel_aoi22
Xfhe2 dheb dhf vdd vss dfe_sel_inv nf=2
Xfle1 dhe fh dle fhb dleb vdd vss dfe_sel_aoi22
Xfle2 dleb dlf vdd vss dfe_sel_inv nf=2
Xfho1 dlo fl dho flb dhob vdd vss dfe_sel_aoi22
Xfho2 dhob dhof vdd vss dfe_sel_inv nf=2
Xflo1 dho fh dlo fhb dlob vdd vss dfe_sel_aoi22
Xflo2 dlob dlof vdd vss dfe_sel_inv nf=2
* ---- even path: select by the odd latch's qo (= do) and its storage node xo = !do ----
Xme dhf qo dlf xo mbe vdd vss dfe_sel_aoi22
Xle mbe ck0 ck180 qe xe de rstn vdd vss dfe_sel_lat  $ ck0/ck180 straight from clkgen, no local inverter: its pair sets the skew
* ---- odd path: select by the even latch's qe (= de) and xe = !de ----
Xmo dhof qe dlof xe mbo vdd vss dfe_sel_aoi22
Xlo mbo ck180 ck0 qo xo do rstn vdd vss dfe_sel_lat  $ as Xle
* ---- error bits: an inverter in place of the AOI22, then the same latch on the same phase ----
Xei ee eeb vdd vss dfe_sel_inv nf=1
Xle2 eeb ck0 ck180 qye xye ye rstn vdd vss dfe_sel_lat
Xoi eo eob vdd vss dfe_sel_inv nf=1
Xlo2 eob ck180 ck0 qyo xyo yo rstn vdd vss dfe_sel_lat
Cfvalb fvalb vss {0.15f*wscale*cspread}
Cflb flb vss {0.15f*wscale*cspread}
Cfhb fhb vss {0.15f*wscale*cspread}
Cfl fl vss {0.15f*wscale*cspread}
Cfh fh vss {0.15f*wscale*cspread}
Cdheb dheb vss {0.15f*wscale*cspread}
Cdhf dhf vss {0.15f*wscale*cspread}
Cdleb dleb vss {0.15f*wscale*cspread}
Cdlf dlf vss {0.15f*wscale*cspread}
Cdhob dhob vss {0.15f*wscale*cspread}
Cdhof dhof vss {0.15f*wscale*cspread}
Cdlob dlob vss {0.15f*wscale*cspread}
Cdlof dlof vss {0.15f*wscale*cspread}
Cmbe mbe vss {0.15f*wscale*cspread}
Cxe xe vss {0.15f*wscale*cspread}
Cqe qe vss {0.15f*wscale*cspread}
Cmbo mbo vss {0.15f*wscale*cspread}
Cxo xo vss {0.15f*wscale*cspread}
Cqo qo vss {0.15f*wscale*cspread}
Ceeb eeb vss {0.15f*wscale*cspread}
Cxye xye vss {0.15f*wscale*cspread}
Cqye qye vss {0.15f*wscale*cspread}
Ceob eob vss {0.15f*wscale*cspread}
Cxyo xyo vss {0.15f*wscale*cspread}
Cqyo qyo vss {0.15f*wscale*cspread}
.ends dfe_sel
