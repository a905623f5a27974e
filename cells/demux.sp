* ---- helpers (prefixed dmx_) ----
.subckt dmx_inv a y vdd vss nf=1
Np y a vdd vdd pmos_lvt l=20n nfin={nf}
Nn y a vss vss nmos_lvt l=20n nfin={nf}
.ends dmx_inv

.subckt dmx_nor2 a b y vdd vss
Np1 x a vdd vdd pmos_lvt l=20n nfin=6  $ two in series: twice the fins of a 3-fin inverter
Np2 y b x vdd pmos_lvt l=20n nfin=6
Nn1 y a vss vss nmos_lvt l=20n nfin=3  $ drives four mux gates, an inverter and 0.6 fF
Nn2 y b vss vss nmos_lvt l=20n nfin=3
Nhx x a vss vss nmos_lvt l=20n nfin=1  $ holds the stack node low while Np1 is off (y is low then); left floating, edges pumped it 0.11 V above vdd (ff lane)
Cx x vss {0.15f*wscale*cspread}
.ends dmx_nor2

* keeper: y = !a while en = 1 and enb = 0; an inverter behind a gate, so no node floats in reset
.subckt dmx_cinv a en enb y vdd vss
Np k a vdd vdd pmos_lvt l=20n nfin=1   $ keeper: minimum, so the input gate overrides it
Nn k a vss vss nmos_lvt l=20n nfin=1
Ntn k en y vss nmos_lvt l=20n nfin=1
Ntp k enb y vdd pmos_lvt l=20n nfin=1
Ck k vss {0.15f*wscale*cspread}
.ends dmx_cinv

* transmission gate a <-> b: NMOS on while en = 1, PMOS on while enb = 0
.subckt dmx_tg a b en enb vdd vss nf=1
Nn a en b vss nmos_lvt l=20n nfin={nf}  $ drives one inverter and a keeper
Np a enb b vdd pmos_lvt l=20n nfin={nf}
.ends dmx_tg

* flip-flop o = d on p's rise (q = !p); the master closes on pd/qd, two inverters after p/q
.subckt dmx_ff d p q pn qn pd qd pnd qnd o vdd vss nfo=1
Xt1 d m qd pd vdd vss dmx_tg nf=2        $ nfin 2 gates and master inverter: clock-to-output and
Xi1 m mb vdd vss dmx_inv nf=2            $ setup time within half a period at ss, wires x2
Xk1 mb pd pnd m vdd vss dmx_cinv
Xt2 mb s p q vdd vss dmx_tg nf=2
Xo s o vdd vss dmx_inv nf={nfo}
Xk2 o q qn s vdd vss dmx_cinv
Cm m vss {0.15f*wscale*cspread}
Cmb mb vss {0.15f*wscale*cspread}
Cs s vss {0.15f*wscale*cspread}
.ends dmx_ff

* y = s ? x1 : x0 (sn = !s)
.subckt dmx_mux x0 x1 s sn y vdd vss
Xt0 x0 y sn s vdd vss dmx_tg
Xt1 x1 y s sn vdd vss dmx_tg
Cy y vss {0.15f*wscale*cspread}
.ends dmx_mux

.subckt demux de do ck0 ck180 ck4 ck2 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
* ---- local clocks: four inverters a pin, the pins see one minimum gate each ----
Xc0a ck0 c0a vdd vss dmx_inv nf=1      $ pin load: one fin a side on clkgen's 30 fF line
Xc0b c0a c0b vdd vss dmx_inv nf=3      $ taper about 3x a stage
Xc0c c0b n0 vdd vss dmx_inv nf=10       $ n0 = !k0: the last stage, 15 keeper gates, 1 fF of wire
Xc0d n0 k0 vdd vss dmx_inv nf=28       $ k0: 35 flip-flops, 4-5 fins each, and 4 fF
Xc1a ck180 c1a vdd vss dmx_inv nf=1    $ ck180 the same way, so k0 and k180 stay complementary
Xc1b c1a c1b vdd vss dmx_inv nf=3
Xc1c c1b n180 vdd vss dmx_inv nf=10
Xc1d n180 k180 vdd vss dmx_inv nf=28
Xc0e k0 n0d vdd vss dmx_inv nf=10       $ k0d, n0d: k0 two inverters later, for the masters
Xc0f n0d k0d vdd vss dmx_inv nf=28
Xc1e k180 n180d vdd vss dmx_inv nf=10
Xc1f n180d k180d vdd vss dmx_inv nf=28
Xc4a ck4 c4n vdd vss dmx_inv nf=1      $ ck4: a4 and b's mux select
Xc4b c4n c4p vdd vss dmx_inv nf=1
* ---- word phase from ck4 and ck2 (rx16 block interfaces, "Inside the blocks") ----
Xc4c c4p c4q vdd vss dmx_inv nf=2      $ c4d: ck4 two more inverters on, for a4's hold at ff
Xc4d c4q c4d vdd vss dmx_inv nf=2
Xa4 c4d k0 k180 n0 n180 k0d k180d n0d n180d a4 vdd vss dmx_ff
Xmb ck2 b c4p c4n ub vdd vss dmx_mux   $ ck2 at the rises that launch it, b kept at the others
Xb ub k0d k180d n0d n180d k0d k180d n0d n180d b vdd vss dmx_ff nfo=2
Xa4h a4 k180 k0 n180 n0 k180d k0d n180d n0d a4h vdd vss dmx_ff
Xa4d a4h k0d k180d n0d n180d k0d k180d n0d n180d a4d vdd vss dmx_ff nfo=2
Xnle b a4d le vdd vss dmx_nor2         $ le: q[0,2,4,6] load at the next k0 rise
Xle1 le len vdd vss dmx_inv nf=3       $ len: four mux gates and 0.6 fF
Xbh b k180d k0d n180d n0d k180d k0d n180d n0d bh vdd vss dmx_ff nfo=2
Xa4dh a4d k180d k0d n180d n0d k180d k0d n180d n0d a4dh vdd vss dmx_ff nfo=2
Xnlo bh a4dh lo vdd vss dmx_nor2       $ lo = le half a period on: q[1,3,5,7] at the next k180 rise
Xlo1 lo lon vdd vss dmx_inv nf=3
* ---- even bits: de on k180, then half-steps ----
Xe0 de k180 k0 n180 n0 k180d k0d n180d n0d e0 vdd vss dmx_ff nfo=2
Xe0h e0 k0 k180 n0 n180 k0d k180d n0d n180d e0h vdd vss dmx_ff nfo=2
Xe1 e0h k180 k0 n180 n0 k180d k0d n180d n0d e1 vdd vss dmx_ff nfo=2
Xe1h e1 k0 k180 n0 n180 k0d k180d n0d n180d e1h vdd vss dmx_ff nfo=2
Xe2 e1h k180 k0 n180 n0 k180d k0d n180d n0d e2 vdd vss dmx_ff nfo=2
Xe2h e2 k0 k180 n0 n180 k0d k180d n0d n180d e2h vdd vss dmx_ff nfo=2
Xe3 e2h k180 k0 n180 n0 k180d k0d n180d n0d e3 vdd vss dmx_ff nfo=2
* ---- odd bits: do on k0, then half-steps ----
Xo0 do k0 k180 n0 n180 k0d k180d n0d n180d o0 vdd vss dmx_ff nfo=2
Xo0h o0 k180 k0 n180 n0 k180d k0d n180d n0d o0h vdd vss dmx_ff nfo=2
Xo1 o0h k0 k180 n0 n180 k0d k180d n0d n180d o1 vdd vss dmx_ff nfo=2
Xo1h o1 k180 k0 n180 n0 k180d k0d n180d n0d o1h vdd vss dmx_ff nfo=2
Xo2 o1h k0 k180 n0 n180 k0d k180d n0d n180d o2 vdd vss dmx_ff nfo=2
Xo2h o2 k180 k0 n180 n0 k180d k0d n180d n0d o2h vdd vss dmx_ff nfo=2
Xo3 o2h k0 k180 n0 n180 k0d k180d n0d n180d o3 vdd vss dmx_ff nfo=2
* ---- outputs, loaded once a word (nfo 3: 20 um of wire, 4 fF, and the logic) ----
Xm0 q0 e3 le len u0 vdd vss dmx_mux
Xq0 u0 k0 k180 n0 n180 k0d k180d n0d n180d q0 vdd vss dmx_ff nfo=3
Xm2 q2 e2 le len u2 vdd vss dmx_mux
Xq2 u2 k0 k180 n0 n180 k0d k180d n0d n180d q2 vdd vss dmx_ff nfo=3
Xm4 q4 e1 le len u4 vdd vss dmx_mux
Xq4 u4 k0 k180 n0 n180 k0d k180d n0d n180d q4 vdd vss dmx_ff nfo=3
Xm6 q6 e0 le len u6 vdd vss dmx_mux
Xq6 u6 k0 k180 n0 n180 k0d k180d n0d n180d q6 vdd vss dmx_ff nfo=3
Xm1 q1 o3 lo lon u1 vdd vss dmx_mux
Xq1 u1 k180 k0 n180 n0 k180d k0d n180d n0d q1 vdd vss dmx_ff nfo=3
Xm3 q3 o2 lo lon u3 vdd vss dmx_mux
Xq3 u3 k180 k0 n180 n0 k180d k0d n180d n0d q3 vdd vss dmx_ff nfo=3
Xm5 q5 o1 lo lon u5 vdd vss dmx_mux
Xq5 u5 k180 k0 n180 n0 k180d k0d n180d n0d q5 vdd vss dmx_ff nfo=3
Xm7 q7 o0 lo lon u7 vdd vss dmx_mux
Xq7 u7 k180 k0 n180 n0 k180d k0d n180d n0d q7 vdd vss dmx_ff nfo=3
* ---- wire ----
Ck0 k0 vss {4f*wscale*cspread}         $ local clock lines, about 20 um each
Ck180 k180 vss {4f*wscale*cspread}
Cn0 n0 vss {1f*wscale*cspread}
Cn180 n180 vss {1f*wscale*cspread}
Ck0d k0d vss {4f*wscale*cspread}
Ck180d k180d vss {4f*wscale*cspread}
Cn0d n0d vss {1f*wscale*cspread}
Cn180d n180d vss {1f*wscale*cspread}
Cc0a c0a vss {0.15f*wscale*cspread}
Cc0b c0b vss {0.15f*wscale*cspread}
Cc1a c1a vss {0.15f*wscale*cspread}
Cc1b c1b vss {0.15f*wscale*cspread}
Cc4n c4n vss {0.15f*wscale*cspread}
Cc4p c4p vss {0.15f*wscale*cspread}
Cc4q c4q vss {0.15f*wscale*cspread}
Cc4d c4d vss {0.15f*wscale*cspread}
Ca4 a4 vss {0.15f*wscale*cspread}
Cb b vss {0.15f*wscale*cspread}
Ca4h a4h vss {0.15f*wscale*cspread}
Ca4d a4d vss {0.15f*wscale*cspread}
Cbh bh vss {0.15f*wscale*cspread}
Ca4dh a4dh vss {0.15f*wscale*cspread}

Cle le vss {0.6f*wscale*cspread}       $ le, len, lo, lon: across four muxes each
Clen len vss {0.6f*wscale*cspread}
Clo lo vss {0.6f*wscale*cspread}
Clon lon vss {0.6f*wscale*cspread}
Ce0 e0 vss {0.15f*wscale*cspread}
Ce0h e0h vss {0.15f*wscale*cspread}
Ce1 e1 vss {0.15f*wscale*cspread}
Ce1h e1h vss {0.15f*wscale*cspread}
Ce2 e2 vss {0.15f*wscale*cspread}
Ce2h e2h vss {0.15f*wscale*cspread}
Ce3 e3 vss {0.15f*wscale*cspread}
Co0 o0 vss {0.15f*wscale*cspread}
Co0h o0h vss {0.15f*wscale*cspread}
Co1 o1 vss {0.15f*wscale*cspread}
Co1h o1h vss {0.15f*wscale*cspread}
Co2 o2 vss {0.15f*wscale*cspread}
Co2h o2h vss {0.15f*wscale*cspread}
Co3 o3 vss {0.15f*wscale*cspread}
.ends demux
