* dfe_sel: unrolled first DFE tap of rx16 (rx16 architecture, "Blocks and ports"; DR-4).
*   de = prev_e ? dhe : dle, latched transparent while ck0 = 1 (62.5..125 ps), prev_e = do
*   do = prev_o ? dho : dlo, latched transparent while ck180 = 1 (0..62.5 ps),  prev_o = de
*   frc = 1: prev_e = prev_o = fval (trim). ye/yo: ee/eo through the same latch phases.
* The loop that must close in one UI is: one latch's inner output -> the other path's select
* mux (AOI22) -> its transmission gate -> its inner inverter. The mux takes the previous bit from
* the other latch's two inner nodes (q and its storage node x = !q), so no gate and no wire
* stands between a decision and the next select; de/do/ye/yo leave through buffers. Force is applied on the data side instead, off the
* loop: with frc = 1 both mux inputs carry the fval-chosen decision (dh' = dl' = fval ? dh : dl),
* so the select no longer matters; one static-select mux (AOI22 + inverter) per input.
* The latches take ck0 and ck180 as their two clock phases directly (no local clock inverter),
* so clkgen's complementary pair sets the skew. All devices lvt, l = 20 nm.

* inverter
.subckt dfe_sel_inv a y vdd vss nf=2
Np y a vdd vdd pmos_lvt l=20n nfin={nf}
Nn y a vss vss nmos_lvt l=20n nfin={nf}
.ends dfe_sel_inv

* y = !((a1 & a2) | (b1 & b2)); nfin 2 in the two-high stacks keeps it near an nfin=1 inverter;
* a1/b1 sit next to the output in the NMOS stacks, so the late (data) inputs go there
.subckt dfe_sel_aoi22 a1 a2 b1 b2 y vdd vss
Npa1 p1 a1 vdd vdd pmos_lvt l=20n nfin=2
Npa2 p1 a2 vdd vdd pmos_lvt l=20n nfin=2
Npb1 y b1 p1 vdd pmos_lvt l=20n nfin=2
Npb2 y b2 p1 vdd pmos_lvt l=20n nfin=2
Nna1 y a1 n1 vss nmos_lvt l=20n nfin=2
Nna2 n1 a2 vss vss nmos_lvt l=20n nfin=2
Nnb1 y b1 n2 vss nmos_lvt l=20n nfin=2
Nnb2 n2 b2 vss vss nmos_lvt l=20n nfin=2
Cp1 p1 vss {0.15f*wscale*cspread}
Cn1 n1 vss {0.15f*wscale*cspread}
Cn2 n2 vss {0.15f*wscale*cspread}
.ends dfe_sel_aoi22

* latch: q = !db, transparent while ck = 1 (ckb = 0), holds while ck = 0. q and x (= !q) feed
* only the other path's select mux and the keeper, so the one-UI loop sees no wire; out (= q)
* is a separate two-inverter buffer for the demux and its wire (first cut drove the wire from q
* and the loop failed at ss with doubled wires: see the failure notes)
.subckt dfe_sel_lat db ck ckb q x out rstn vdd vss
* input transmission gate, nfin 2: drives x: the loop inverter, the keeper and one input of the
* other path's select AOI22
Ntn db ck x vss nmos_lvt l=20n nfin=2
Ntp db ckb x vdd pmos_lvt l=20n nfin=2
* loop inverter, nfin 2: the other path's AOI22 input (nfin 2 pair), the keeper, the buffer
Nop q x vdd vdd pmos_lvt l=20n nfin=2
Non q x vss vss nmos_lvt l=20n nfin=2
Nrx x rstn vdd vdd pmos_lvt l=20n nfin=1  $ reset: x = 1, q = 0 whatever the select (forcing the data through frc left a ring); off in use
* keeper: clocked inverter q -> x, on while ck = 0; nfin 1 so the TG overrides it at once
Nkp1 kp q vdd vdd pmos_lvt l=20n nfin=1
Nkp2 x ck kp vdd pmos_lvt l=20n nfin=1
Nkn2 x ckb kn vss nmos_lvt l=20n nfin=1
Nkn1 kn q vss vss nmos_lvt l=20n nfin=1
* output buffer: nfin 1 then nfin 3 into the demux input and up to 5 fF of wire
Nb1p qb q vdd vdd pmos_lvt l=20n nfin=1
Nb1n qb q vss vss nmos_lvt l=20n nfin=1
Nb2p out qb vdd vdd pmos_lvt l=20n nfin=3
Nb2n out qb vss vss nmos_lvt l=20n nfin=3
Ckp kp vss {0.15f*wscale*cspread}
Ckn kn vss {0.15f*wscale*cspread}
Cqb qb vss {0.15f*wscale*cspread}
.ends dfe_sel_lat

.subckt dfe_sel dhe dle dho dlo ee eo frc fval rstn ck0 ck180 de do ye yo vdd vss
* force decode (static): fl = frc & !fval makes dh' = dl; fh = frc & fval makes dl' = dh
* (an AOI22 with its b inputs at vss is a NAND2)
Xfvi fval fvalb vdd vss dfe_sel_inv nf=1
Xfrc1 frc fvalb vss vss flb vdd vss dfe_sel_aoi22
Xfrc2 frc fval vss vss fhb vdd vss dfe_sel_aoi22
Xfl flb fl vdd vss dfe_sel_inv nf=1
Xfh fhb fh vdd vss dfe_sel_inv nf=1
* data-side force muxes, AOI22 + inverter each: dh' = fl ? dl : dh, dl' = fh ? dh : dl
Xfhe1 dle fl dhe flb dheb vdd vss dfe_sel_aoi22
Xfhe2 dheb dhf vdd vss dfe_sel_inv nf=2
Xfle1 dhe fh dle fhb dleb vdd vss dfe_sel_aoi22
Xfle2 dleb dlf vdd vss dfe_sel_inv nf=2
Xfho1 dlo fl dho flb dhob vdd vss dfe_sel_aoi22
Xfho2 dhob dhof vdd vss dfe_sel_inv nf=2
Xflo1 dho fh dlo fhb dlob vdd vss dfe_sel_aoi22
Xflo2 dlob dlof vdd vss dfe_sel_inv nf=2
* even path: select by the odd latch's qo (= do) and its storage node xo = !do
Xme dhf qo dlf xo mbe vdd vss dfe_sel_aoi22
Xle mbe ck0 ck180 qe xe de rstn vdd vss dfe_sel_lat
* odd path: select by the even latch's qe (= de) and xe = !de
Xmo dhof qe dlof xe mbo vdd vss dfe_sel_aoi22
Xlo mbo ck180 ck0 qo xo do rstn vdd vss dfe_sel_lat
* error bits: an inverter in place of the AOI22, then the same latch on the same phase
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
