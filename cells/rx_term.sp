.subckt rx_term padp padn inp inn vcm vdd vss
* pad, 100 fF a side as the specification budgets it (the budget bench scales these lines: no $ beside)
Cpadp padp vss {100f*cspread}
Cpadn padn vss {100f*cspread}
L1p padp t1p 240p  $ T-coil half: L1 + L2 + 2M = 720 pH, about R^2 C of the termination and the ~290 fF the coil absorbs
R1p t1p ctp {1.51*rspread}  $ Q = 8 at 8 GHz: 2*pi*8G*240p/8 = 1.51 ohm
L2p ctp t2p 240p  $ as L1p
R2p t2p inp {1.51*rspread}  $ as R1p
K1p L1p L2p 0.5  $ k = 0.5
L1n padn t1n 240p  $ as L1p
R1n t1n ctn {1.51*rspread}  $ as R1p
L2n ctn t2n 240p  $ as L1p
R2n t2n inn {1.51*rspread}  $ as R1p
K1n L1n L2n 0.5  $ as K1p
Cbp padp inp {10f*cspread}  $ bridge: near C(1-k)/(4(1+k)) = 12.5 fF for the ESD's 150 fF; return loss moves 0.1 dB or less over 0-20 fF
Cbn padn inn {10f*cspread}  $ as Cbp
* ESD at the centre tap, 150 fF a side (no $ beside, as the pad's)
Cesdp ctp vss {150f*cspread}
Cesdn ctn vss {150f*cspread}
Rtp inp vcm {47*rspread}  $ termination: 47 ohm plus the coil's 2 x 1.51 ohm makes 50 ohm at DC
Rtn inn vcm {47*rspread}  $ as Rtp
Rvt vdd vcm {10k*rspread}  $ vcm divider: 0.7 V * 18k/28k = 0.45 V, 25 uA
Rvb vcm vss {18k*rspread}  $ as Rvt
Cvcm vcm vss {2p*cspread}  $ holds vcm against the pads' common mode
Cw1 t1p vss {0.15f*wscale*cspread}  $ wire
Cw2 ctp vss {0.15f*wscale*cspread}  $ wire
Cw3 t2p vss {0.15f*wscale*cspread}  $ wire
Cw4 t1n vss {0.15f*wscale*cspread}  $ wire
Cw5 ctn vss {0.15f*wscale*cspread}  $ wire
Cw6 t2n vss {0.15f*wscale*cspread}  $ wire
.ends rx_term
