* demux: 1:8 demultiplexer of rx16 (rx16 architecture, "Blocks and ports"; interface page).
* de changes while ck0 = 1, do while ck180 = 1 (each a bit every 125 ps, the even bit the earlier).
* Stage 0: de goes through a latch transparent while ck0 = 0, so it changes beside do, half a
*          period after ck0 rises; ck4 (ck0 rise + 5..40 ps) then samples both mid-bit.
* Stage 1 (ck4): on ck4 rise the pair (e, o) goes into r1; on ck4 fall the next pair into r2
*          and r1 into r1d; g = {r2o, r2e, r1do, r1de} is 4 bits in order, changing on ck4 fall.
* Stage 2 (ck2, ck4 rise + 5..40 ps, mid-way between g's changes): on ck2 rise g into s1; on
*          ck2 fall g into q[7:4] and s1 into q[3:0]. q changes only on ck2 fall, q0 earliest.
* Flip-flops are static transmission-gate master-slave; ck4 and ck2 get one local two-inverter
* buffer each so clkgen sees one gate per pin. All devices lvt, l = 20 nm.

.subckt dmx_inv a y vdd vss nf=1
Np y a vdd vdd pmos_lvt l=20n nfin={nf}
Nn y a vss vss nmos_lvt l=20n nfin={nf}
.ends dmx_inv

* clocked inverter y = !a while en = 1 (enb = 0), high impedance otherwise; nfin 1: keepers only
.subckt dmx_cinv a en enb y vdd vss
Np1 p a vdd vdd pmos_lvt l=20n nfin=1
Np2 y enb p vdd pmos_lvt l=20n nfin=1
Nn2 y en n vss nmos_lvt l=20n nfin=1
Nn1 n a vss vss nmos_lvt l=20n nfin=1
Cp p vss {0.15f*wscale*cspread}
Cn n vss {0.15f*wscale*cspread}
.ends dmx_cinv

* transmission gate a <-> b, on while en = 1; nfin 1 drives one inverter and a keeper
.subckt dmx_tg a b en enb vdd vss
Nn a en b vss nmos_lvt l=20n nfin=1
Np a enb b vdd pmos_lvt l=20n nfin=1
.ends dmx_tg

* latch q = d, transparent while ckp = 1 (ckn = 0)
.subckt dmx_latch d ckp ckn q vdd vss
Xt d x ckp ckn vdd vss dmx_tg
Xi x xb vdd vss dmx_inv nf=1
Xk xb ckn ckp x vdd vss dmx_cinv
* output inverter nfin 2: the two ck4 flip-flops' input gates and 1 um of wire
Xo xb q vdd vss dmx_inv nf=2
Cx x vss {0.15f*wscale*cspread}
Cxb xb vss {0.15f*wscale*cspread}
.ends dmx_latch

* flip-flop q = d taken on the rising edge of ckp (ckn its complement); nfo sizes the output
.subckt dmx_dff d ckp ckn q vdd vss nfo=1
* master, transparent while ckp = 0
Xt1 d m ckn ckp vdd vss dmx_tg
Xi1 m mb vdd vss dmx_inv nf=1
Xk1 mb ckp ckn m vdd vss dmx_cinv
* slave, transparent while ckp = 1
Xt2 mb s ckp ckn vdd vss dmx_tg
Xk2 q ckn ckp s vdd vss dmx_cinv
Xo s q vdd vss dmx_inv nf={nfo}
Cm m vss {0.15f*wscale*cspread}
Cmb mb vss {0.15f*wscale*cspread}
Cs s vss {0.15f*wscale*cspread}
.ends dmx_dff

.subckt demux de do ck0 ck180 ck4 ck2 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
* stage 0: de re-timed half a period; ck180 = 1 is ck0 = 0 (the two pins are complementary)
Xl0 de ck180 ck0 der vdd vss dmx_latch
* clock buffers: ck4 drives 6 flip-flops (24 TG/keeper gates a phase), ck2 drives 12
Xb4a ck4 c4n vdd vss dmx_inv nf=2
Xb4b c4n c4p vdd vss dmx_inv nf=3
Xb2a ck2 c2n vdd vss dmx_inv nf=2
Xb2b c2n c2p vdd vss dmx_inv nf=4
* stage 1 on ck4
Xr1e der c4p c4n r1e vdd vss dmx_dff
Xr1o do  c4p c4n r1o vdd vss dmx_dff
Xr2e der c4n c4p g2 vdd vss dmx_dff
Xr2o do  c4n c4p g3 vdd vss dmx_dff
Xr3e r1e c4n c4p g0 vdd vss dmx_dff
Xr3o r1o c4n c4p g1 vdd vss dmx_dff
* stage 2 on ck2: s1 on the rise, the outputs on the fall (nfo 3: 20 um of wire, 4 fF, and the logic)
Xs0 g0 c2p c2n s0 vdd vss dmx_dff
Xs1 g1 c2p c2n s1 vdd vss dmx_dff
Xs2 g2 c2p c2n s2 vdd vss dmx_dff
Xs3 g3 c2p c2n s3 vdd vss dmx_dff
Xq0 s0 c2n c2p q0 vdd vss dmx_dff nfo=3
Xq1 s1 c2n c2p q1 vdd vss dmx_dff nfo=3
Xq2 s2 c2n c2p q2 vdd vss dmx_dff nfo=3
Xq3 s3 c2n c2p q3 vdd vss dmx_dff nfo=3
Xq4 g0 c2n c2p q4 vdd vss dmx_dff nfo=3
Xq5 g1 c2n c2p q5 vdd vss dmx_dff nfo=3
Xq6 g2 c2n c2p q6 vdd vss dmx_dff nfo=3
Xq7 g3 c2n c2p q7 vdd vss dmx_dff nfo=3
Cder der vss {0.15f*wscale*cspread}
Cc4n c4n vss {0.15f*wscale*cspread}
Cc4p c4p vss {0.15f*wscale*cspread}
Cc2n c2n vss {0.15f*wscale*cspread}
Cc2p c2p vss {0.15f*wscale*cspread}
Cr1e r1e vss {0.15f*wscale*cspread}
Cr1o r1o vss {0.15f*wscale*cspread}
Cg0 g0 vss {0.15f*wscale*cspread}
Cg1 g1 vss {0.15f*wscale*cspread}
Cg2 g2 vss {0.15f*wscale*cspread}
Cg3 g3 vss {0.15f*wscale*cspread}
Cs0 s0 vss {0.15f*wscale*cspread}
Cs1 s1 vss {0.15f*wscale*cspread}
Cs2 s2 vss {0.15f*wscale*cspread}
Cs3 s3 vss {0.15f*wscale*cspread}
.ends demux
