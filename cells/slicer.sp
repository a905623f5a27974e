.subckt slicer inp inn ck q qb c8 c7 c6 c5 c4 c3 c2 c1 c0 rstn vdd vss
* ---- StrongARM ----
Ntail t   ck  vss vss nmos_slvt l=20n nfin=12  $ tail: integration current; 12 fins (8 gave 30-32 ps clk-to-q at ss)
Nin1  a   inp t   vss nmos_slvt l=20n nfin=4   $ input pair: slvt for gm at 0.40-0.55 V common mode; 4 fins keep the input at 0.1-0.25 fF
Nin2  b   inn t   vss nmos_slvt l=20n nfin=4   $ as Nin1
Nrf1  a   refn t  vss nmos_slvt l=20n nfin=4   $ reference pair, equal to the input pair at the same common mode: threshold = v(refp) - v(refn), linear over the range
Nrf2  b   refp t  vss nmos_slvt l=20n nfin=4   $ as Nrf1
Nln1  on  op  a   vss nmos_slvt l=20n nfin=3   $ cross-coupled NMOS of the latch: regeneration speed
Nln2  op  on  b   vss nmos_slvt l=20n nfin=3   $ as Nln1
Nlp1  on  op  vdd vdd pmos_slvt l=20n nfin=2   $ cross-coupled PMOS: regenerates op/on to the rails
Nlp2  op  on  vdd vdd pmos_slvt l=20n nfin=2   $ as Nlp1
Nrs1  on  ck  vdd vdd pmos_lvt l=20n nfin=3    $ reset of the outputs to vdd while ck = 0, within the 62.5 ps low phase
Nrs2  op  ck  vdd vdd pmos_lvt l=20n nfin=3    $ as Nrs1
Nrs3  a   ck  vdd vdd pmos_lvt l=20n nfin=1    $ reset of the internal nodes: removes memory of the last decision
Nrs4  b   ck  vdd vdd pmos_lvt l=20n nfin=1    $ as Nrs3
* ---- SR latch: op and on drive only two matched inverters, so no load on them depends on q ----
Nio1p opi op  vdd vdd pmos_slvt l=20n nfin=3    $ opi rises when op falls (decision 0); the only load on op besides the StrongARM
Nio1n opi op  vss vss nmos_slvt l=20n nfin=2    $ 2 fins: light load on op
Nio2p oni on  vdd vdd pmos_slvt l=20n nfin=3    $ as Nio1p, for on (decision 1)
Nio2n oni on  vss vss nmos_slvt l=20n nfin=2    $ as Nio1n
Nio3p onb oni vdd vdd pmos_slvt l=20n nfin=2    $ onb falls one stage after oni rises: drives the pull-up of q, away from on
Nio3n onb oni vss vss nmos_slvt l=20n nfin=2    $ as Nio3p
Nio4p opb opi vdd vdd pmos_slvt l=20n nfin=2    $ as Nio3p, for qb
Nio4n opb opi vss vss nmos_slvt l=20n nfin=2    $ as Nio3p
Nqu   q   onb vdd vdd pmos_slvt l=20n nfin=4    $ sets q on a 1 (its gate two stages from on, so q's state loads neither op nor on)
Nbu   qb  opb vdd vdd pmos_slvt l=20n nfin=4    $ as Nqu, qb on a 0
Nqd   q   opi vss vss nmos_slvt l=20n nfin=4    $ pulls q down on a 0, against the keeper's PMOS
Nbd   qb  oni vss vss nmos_slvt l=20n nfin=4    $ pulls qb down on a 1
Nkq1p q   qb  vdd vdd pmos_lvt l=20n nfin=2    $ cross-coupled pair: q rises when qb falls; lvt, 2 fins, loses to Nqd
Nkq1n q   qb  vss vss nmos_rvt l=20n nfin=1    $ holds q low while qb is high
Nkb1p qb  q   vdd vdd pmos_lvt l=20n nfin=2    $ as Nkq1p
Nkb1n qb  q   vss vss nmos_rvt l=20n nfin=1    $ as Nkq1n
Nrst  qb  rstn vdd vdd pmos_lvt l=20n nfin=2   $ reset: qb = 1, so q = 0, not the latch's symmetric point; two fins beat Nkb1n's one
* ---- threshold DAC: R = 12k, 2R = 24k, one R-2R ladder a side, legs switched to vdd/vss ----
Rpp   refp vdd {17.88k*rspread}                 $ with Rdp: scales the ladder by 0.549 (1.5 mV a code) and sets the common mode at 0.643*vdd = 0.45 V, the input's
Rdp   refp vss {79.32k*rspread}                 $ as Rpp
Rpn   refn vdd {17.88k*rspread}                 $ as Rpp
Rdn   refn vss {79.32k*rspread}                 $ as Rpp
Crp   refp vss {40f*cspread}                    $ holds refp against the StrongARM's kickback; the source is 6.6 kohm (ladder R || the divider), tau 0.26 ns, 0.4 ns at ss with the gates and wires, so 4 clk1g cycles settle a code write
Crn   refn vss {40f*cspread}                    $ as Crp

Ncb0p cb0 c0 vdd vdd pmos_lvt l=20n nfin=3   $ bit 0 inverted, to drive the refp leg in phase; 3 fins for the 168 fins of switch gate
Ncb0n cb0 c0 vss vss nmos_lvt l=20n nfin=2   $ as above
Ndp0p dp0 cb0 vdd vdd pmos_lvt l=20n nfin=25 nf=4 $ refp leg switch: dp0 = c0; 100 fins match the NMOS's 68
Ndp0n dp0 cb0 vss vss nmos_lvt l=20n nfin=17 nf=4 $ about 78 ohm against 24 kohm, the same 0.33% of 2R as 8 fins against 200 kohm; four fingers (one 67-fin device held its internal drain at -17 kV in an operating point)
Ndn0p dn0 c0  vdd vdd pmos_lvt l=20n nfin=25 nf=4 $ refn leg switch: dn0 = not c0
Ndn0n dn0 c0  vss vss nmos_lvt l=20n nfin=17 nf=4 $ as Ndp0n
Ncb1p cb1 c1 vdd vdd pmos_lvt l=20n nfin=3   $ bit 1 inverted, to drive the refp leg in phase; 3 fins for the 168 fins of switch gate
Ncb1n cb1 c1 vss vss nmos_lvt l=20n nfin=2   $ as above
Ndp1p dp1 cb1 vdd vdd pmos_lvt l=20n nfin=25 nf=4 $ refp leg switch: dp1 = c1; 100 fins match the NMOS's 68
Ndp1n dp1 cb1 vss vss nmos_lvt l=20n nfin=17 nf=4 $ about 78 ohm against 24 kohm, the same 0.33% of 2R as 8 fins against 200 kohm; four fingers (one 67-fin device held its internal drain at -17 kV in an operating point)
Ndn1p dn1 c1  vdd vdd pmos_lvt l=20n nfin=25 nf=4 $ refn leg switch: dn1 = not c1
Ndn1n dn1 c1  vss vss nmos_lvt l=20n nfin=17 nf=4 $ as Ndp1n
Ncb2p cb2 c2 vdd vdd pmos_lvt l=20n nfin=3   $ bit 2 inverted, to drive the refp leg in phase; 3 fins for the 168 fins of switch gate
Ncb2n cb2 c2 vss vss nmos_lvt l=20n nfin=2   $ as above
Ndp2p dp2 cb2 vdd vdd pmos_lvt l=20n nfin=25 nf=4 $ refp leg switch: dp2 = c2; 100 fins match the NMOS's 68
Ndp2n dp2 cb2 vss vss nmos_lvt l=20n nfin=17 nf=4 $ about 78 ohm against 24 kohm, the same 0.33% of 2R as 8 fins against 200 kohm; four fingers (one 67-fin device held its internal drain at -17 kV in an operating point)
Ndn2p dn2 c2  vdd vdd pmos_lvt l=20n nfin=25 nf=4 $ refn leg switch: dn2 = not c2
Ndn2n dn2 c2  vss vss nmos_lvt l=20n nfin=17 nf=4 $ as Ndp2n
Ncb3p cb3 c3 vdd vdd pmos_lvt l=20n nfin=3   $ bit 3 inverted, to drive the refp leg in phase; 3 fins for the 168 fins of switch gate
Ncb3n cb3 c3 vss vss nmos_lvt l=20n nfin=2   $ as above
Ndp3p dp3 cb3 vdd vdd pmos_lvt l=20n nfin=25 nf=4 $ refp leg switch: dp3 = c3; 100 fins match the NMOS's 68
Ndp3n dp3 cb3 vss vss nmos_lvt l=20n nfin=17 nf=4 $ about 78 ohm against 24 kohm, the same 0.33% of 2R as 8 fins against 200 kohm; four fingers (one 67-fin device held its internal drain at -17 kV in an operating point)
Ndn3p dn3 c3  vdd vdd pmos_lvt l=20n nfin=25 nf=4 $ refn leg switch: dn3 = not c3
Ndn3n dn3 c3  vss vss nmos_lvt l=20n nfin=17 nf=4 $ as Ndp3n
Ncb4p cb4 c4 vdd vdd pmos_lvt l=20n nfin=3   $ bit 4 inverted, to drive the refp leg in phase; 3 fins for the 168 fins of switch gate
Ncb4n cb4 c4 vss vss nmos_lvt l=20n nfin=2   $ as above
Ndp4p dp4 cb4 vdd vdd pmos_lvt l=20n nfin=25 nf=4 $ refp leg switch: dp4 = c4; 100 fins match the NMOS's 68
Ndp4n dp4 cb4 vss vss nmos_lvt l=20n nfin=17 nf=4 $ about 78 ohm against 24 kohm, the same 0.33% of 2R as 8 fins against 200 kohm; four fingers (one 67-fin device held its internal drain at -17 kV in an operating point)
Ndn4p dn4 c4  vdd vdd pmos_lvt l=20n nfin=25 nf=4 $ refn leg switch: dn4 = not c4
Ndn4n dn4 c4  vss vss nmos_lvt l=20n nfin=17 nf=4 $ as Ndp4n
Ncb5p cb5 c5 vdd vdd pmos_lvt l=20n nfin=3   $ bit 5 inverted, to drive the refp leg in phase; 3 fins for the 168 fins of switch gate
Ncb5n cb5 c5 vss vss nmos_lvt l=20n nfin=2   $ as above
Ndp5p dp5 cb5 vdd vdd pmos_lvt l=20n nfin=25 nf=4 $ refp leg switch: dp5 = c5; 100 fins match the NMOS's 68
Ndp5n dp5 cb5 vss vss nmos_lvt l=20n nfin=17 nf=4 $ about 78 ohm against 24 kohm, the same 0.33% of 2R as 8 fins against 200 kohm; four fingers (one 67-fin device held its internal drain at -17 kV in an operating point)
Ndn5p dn5 c5  vdd vdd pmos_lvt l=20n nfin=25 nf=4 $ refn leg switch: dn5 = not c5
Ndn5n dn5 c5  vss vss nmos_lvt l=20n nfin=17 nf=4 $ as Ndp5n
Ncb6p cb6 c6 vdd vdd pmos_lvt l=20n nfin=3   $ bit 6 inverted, to drive the refp leg in phase; 3 fins for the 168 fins of switch gate
Ncb6n cb6 c6 vss vss nmos_lvt l=20n nfin=2   $ as above
Ndp6p dp6 cb6 vdd vdd pmos_lvt l=20n nfin=25 nf=4 $ refp leg switch: dp6 = c6; 100 fins match the NMOS's 68
Ndp6n dp6 cb6 vss vss nmos_lvt l=20n nfin=17 nf=4 $ about 78 ohm against 24 kohm, the same 0.33% of 2R as 8 fins against 200 kohm; four fingers (one 67-fin device held its internal drain at -17 kV in an operating point)
Ndn6p dn6 c6  vdd vdd pmos_lvt l=20n nfin=25 nf=4 $ refn leg switch: dn6 = not c6
Ndn6n dn6 c6  vss vss nmos_lvt l=20n nfin=17 nf=4 $ as Ndp6n
Ncb7p cb7 c7 vdd vdd pmos_lvt l=20n nfin=3   $ bit 7 inverted, to drive the refp leg in phase; 3 fins for the 168 fins of switch gate
Ncb7n cb7 c7 vss vss nmos_lvt l=20n nfin=2   $ as above
Ndp7p dp7 cb7 vdd vdd pmos_lvt l=20n nfin=25 nf=4 $ refp leg switch: dp7 = c7; 100 fins match the NMOS's 68
Ndp7n dp7 cb7 vss vss nmos_lvt l=20n nfin=17 nf=4 $ about 78 ohm against 24 kohm, the same 0.33% of 2R as 8 fins against 200 kohm; four fingers (one 67-fin device held its internal drain at -17 kV in an operating point)
Ndn7p dn7 c7  vdd vdd pmos_lvt l=20n nfin=25 nf=4 $ refn leg switch: dn7 = not c7
Ndn7n dn7 c7  vss vss nmos_lvt l=20n nfin=17 nf=4 $ as Ndp7n
Ncb8p cb8 c8 vdd vdd pmos_lvt l=20n nfin=3   $ bit 8 inverted, to drive the refp leg in phase; 3 fins for the 168 fins of switch gate
Ncb8n cb8 c8 vss vss nmos_lvt l=20n nfin=2   $ as above
Ndp8p dp8 cb8 vdd vdd pmos_lvt l=20n nfin=25 nf=4 $ refp leg switch: dp8 = c8; 100 fins match the NMOS's 68
Ndp8n dp8 cb8 vss vss nmos_lvt l=20n nfin=17 nf=4 $ about 78 ohm against 24 kohm, the same 0.33% of 2R as 8 fins against 200 kohm; four fingers (one 67-fin device held its internal drain at -17 kV in an operating point)
Ndn8p dn8 c8  vdd vdd pmos_lvt l=20n nfin=25 nf=4 $ refn leg switch: dn8 = not c8
Ndn8n dn8 c8  vss vss nmos_lvt l=20n nfin=17 nf=4 $ as Ndp8n
* end legs: refp's at vss, refn's at vdd, each through an always-on switch like the others
Ndptn dpt vdd vss vss nmos_lvt l=20n nfin=17 nf=4    $ refp end leg held at vss
Ndptp dpt vdd vdd vdd pmos_lvt l=20n nfin=25 nf=4    $ off; matches the leg's capacitance
Ndntp dnt vss vdd vdd pmos_lvt l=20n nfin=25 nf=4    $ refn end leg held at vdd
Ndntn dnt vss vss vss nmos_lvt l=20n nfin=17 nf=4    $ off; as Ndptp
* refp ladder, bit 0 (LSB) at node p0, bit 8 at refp
Rpt lp0 dpt {24k*rspread}   $ end leg 2R
Rpl0 lp0 dp0 {24k*rspread}   $ leg 2R, bit 0
Rpl1 lp1 dp1 {24k*rspread}   $ leg 2R, bit 1
Rpl2 lp2 dp2 {24k*rspread}   $ leg 2R, bit 2
Rpl3 lp3 dp3 {24k*rspread}   $ leg 2R, bit 3
Rpl4 lp4 dp4 {24k*rspread}   $ leg 2R, bit 4
Rpl5 lp5 dp5 {24k*rspread}   $ leg 2R, bit 5
Rpl6 lp6 dp6 {24k*rspread}   $ leg 2R, bit 6
Rpl7 lp7 dp7 {24k*rspread}   $ leg 2R, bit 7
Rpl8 refp dp8 {24k*rspread}   $ leg 2R, bit 8
Rpr0 lp0 lp1 {12.04k*rspread}   $ rung R plus half a switch, so each leg with its switch still looks like 2R
Rpr1 lp1 lp2 {12.04k*rspread}   $ rung R plus half a switch
Rpr2 lp2 lp3 {12.04k*rspread}   $ rung R plus half a switch
Rpr3 lp3 lp4 {12.04k*rspread}   $ rung R plus half a switch
Rpr4 lp4 lp5 {12.04k*rspread}   $ rung R plus half a switch
Rpr5 lp5 lp6 {12.04k*rspread}   $ rung R plus half a switch
Rpr6 lp6 lp7 {12.04k*rspread}   $ rung R plus half a switch
Rpr7 lp7 refp {12.04k*rspread}   $ rung R plus half a switch
* refn ladder, bit 0 (LSB) at node n0, bit 8 at refn
Rnt ln0 dnt {24k*rspread}   $ end leg 2R
Rnl0 ln0 dn0 {24k*rspread}   $ leg 2R, bit 0
Rnl1 ln1 dn1 {24k*rspread}   $ leg 2R, bit 1
Rnl2 ln2 dn2 {24k*rspread}   $ leg 2R, bit 2
Rnl3 ln3 dn3 {24k*rspread}   $ leg 2R, bit 3
Rnl4 ln4 dn4 {24k*rspread}   $ leg 2R, bit 4
Rnl5 ln5 dn5 {24k*rspread}   $ leg 2R, bit 5
Rnl6 ln6 dn6 {24k*rspread}   $ leg 2R, bit 6
Rnl7 ln7 dn7 {24k*rspread}   $ leg 2R, bit 7
Rnl8 refn dn8 {24k*rspread}   $ leg 2R, bit 8
Rnr0 ln0 ln1 {12.04k*rspread}   $ rung R plus half a switch
Rnr1 ln1 ln2 {12.04k*rspread}   $ rung R plus half a switch
Rnr2 ln2 ln3 {12.04k*rspread}   $ rung R plus half a switch
Rnr3 ln3 ln4 {12.04k*rspread}   $ rung R plus half a switch
Rnr4 ln4 ln5 {12.04k*rspread}   $ rung R plus half a switch
Rnr5 ln5 ln6 {12.04k*rspread}   $ rung R plus half a switch
Rnr6 ln6 ln7 {12.04k*rspread}   $ rung R plus half a switch
Rnr7 ln7 refn {12.04k*rspread}   $ rung R plus half a switch
* wire load on every internal net
Cw_t t vss {0.15f*wscale*cspread}
Cw_a a vss {0.15f*wscale*cspread}
Cw_b b vss {0.15f*wscale*cspread}
Cw_on on vss {0.15f*wscale*cspread}
Cw_op op vss {0.15f*wscale*cspread}
Cw_opi opi vss {0.15f*wscale*cspread}
Cw_oni oni vss {0.15f*wscale*cspread}
Cw_refp refp vss {0.15f*wscale*cspread}
Cw_refn refn vss {0.15f*wscale*cspread}
Cw_dpt dpt vss {0.15f*wscale*cspread}
Cw_dnt dnt vss {0.15f*wscale*cspread}
Cw_cb0 cb0 vss {0.15f*wscale*cspread}
Cw_cb1 cb1 vss {0.15f*wscale*cspread}
Cw_cb2 cb2 vss {0.15f*wscale*cspread}
Cw_cb3 cb3 vss {0.15f*wscale*cspread}
Cw_cb4 cb4 vss {0.15f*wscale*cspread}
Cw_cb5 cb5 vss {0.15f*wscale*cspread}
Cw_cb6 cb6 vss {0.15f*wscale*cspread}
Cw_cb7 cb7 vss {0.15f*wscale*cspread}
Cw_cb8 cb8 vss {0.15f*wscale*cspread}
Cw_dp0 dp0 vss {0.15f*wscale*cspread}
Cw_dp1 dp1 vss {0.15f*wscale*cspread}
Cw_dp2 dp2 vss {0.15f*wscale*cspread}
Cw_dp3 dp3 vss {0.15f*wscale*cspread}
Cw_dp4 dp4 vss {0.15f*wscale*cspread}
Cw_dp5 dp5 vss {0.15f*wscale*cspread}
Cw_dp6 dp6 vss {0.15f*wscale*cspread}
Cw_dp7 dp7 vss {0.15f*wscale*cspread}
Cw_dp8 dp8 vss {0.15f*wscale*cspread}
Cw_dn0 dn0 vss {0.15f*wscale*cspread}
Cw_dn1 dn1 vss {0.15f*wscale*cspread}
Cw_dn2 dn2 vss {0.15f*wscale*cspread}
Cw_dn3 dn3 vss {0.15f*wscale*cspread}
Cw_dn4 dn4 vss {0.15f*wscale*cspread}
Cw_dn5 dn5 vss {0.15f*wscale*cspread}
Cw_dn6 dn6 vss {0.15f*wscale*cspread}
Cw_dn7 dn7 vss {0.15f*wscale*cspread}
Cw_dn8 dn8 vss {0.15f*wscale*cspread}
Cw_lp0 lp0 vss {0.15f*wscale*cspread}
Cw_lp1 lp1 vss {0.15f*wscale*cspread}
Cw_lp2 lp2 vss {0.15f*wscale*cspread}
Cw_lp3 lp3 vss {0.15f*wscale*cspread}
Cw_lp4 lp4 vss {0.15f*wscale*cspread}
Cw_lp5 lp5 vss {0.15f*wscale*cspread}
Cw_lp6 lp6 vss {0.15f*wscale*cspread}
Cw_lp7 lp7 vss {0.15f*wscale*cspread}
Cw_ln0 ln0 vss {0.15f*wscale*cspread}
Cw_ln1 ln1 vss {0.15f*wscale*cspread}
Cw_ln2 ln2 vss {0.15f*wscale*cspread}
Cw_ln3 ln3 vss {0.15f*wscale*cspread}
Cw_ln4 ln4 vss {0.15f*wscale*cspread}
Cw_ln5 ln5 vss {0.15f*wscale*cspread}
Cw_ln6 ln6 vss {0.15f*wscale*cspread}
Cw_ln7 ln7 vss {0.15f*wscale*cspread}
.ends slicer
