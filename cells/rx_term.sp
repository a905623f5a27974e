* rx_term: pad capacitance, T-coil, ESD capacitance and 50 ohm termination, one per side.
* The T-coil (Galal and Razavi, ISSCC 2003) splits the input's capacitance: the pad's 100 fF sits
* at the pad, the ESD's 150 fF at the centre tap, and the coil's two halves with their coupling
* and bridge capacitor make the pad look like the termination up to 8 GHz. A plain termination
* with the same 250 fF gives 8.2 dB at 8 GHz at the slow corner (60 ohm, 300 fF) with nothing
* else at the pad, and less once the CTLE is attached.
* The CTLE taps off at the termination end (inp/inn), not at the centre tap: there its input
* capacitance sits beside the 50 ohm, and at the slow corner the pad-to-CTLE transfer droops
* 0.10 dB at 8 GHz (0.6 dB at 16 GHz) against 0.26 dB (1.1 dB) from the centre tap, with 1.1 dB
* more return loss (design bench rxfe_tap). Sizes were found by nodal analysis, then checked in rl.
* Ports: padp padn (pads), inp inn (to the CTLE), vcm (termination common mode, about 0.45 V).
.subckt rx_term padp padn inp inn vcm vdd vss
* pad capacitance, 100 fF a side as the specification budgets it
Cpadp padp vss {100f*cspread}
Cpadn padn vss {100f*cspread}
* T-coil halves: 240 pH each, k = 0.5 (sum L1 + L2 + 2M = 720 pH, about R^2 * C of the
* termination and the ~290 fF that the coil absorbs); series R for Q = 8 at 8 GHz:
* 2*pi*8G*240p/8 = 1.51 ohm.
L1p padp t1p 240p
R1p t1p ctp {1.51*rspread}
L2p ctp t2p 240p
R2p t2p inp {1.51*rspread}
K1p L1p L2p 0.5
L1n padn t1n 240p
R1n t1n ctn {1.51*rspread}
L2n ctn t2n 240p
R2n t2n inn {1.51*rspread}
K1n L1n L2n 0.5
* bridge capacitor: 10 fF, near C(1-k)/(4(1+k)) = 12.5 fF of the classic coil for the ESD's
* 150 fF; the return loss moved by 0.1 dB or less between 0 and 20 fF in the nodal sizing
Cbp padp inp {10f*cspread}
Cbn padn inn {10f*cspread}
* ESD capacitance at the centre tap, 150 fF a side
Cesdp ctp vss {150f*cspread}
Cesdn ctn vss {150f*cspread}
* termination: 47 ohm plus the coil's 2 x 1.51 ohm makes 50 ohm at DC
Rtp inp vcm {47*rspread}
Rtn inn vcm {47*rspread}
* vcm divider: 0.7 V * 18k/28k = 0.45 V, 25 uA; 2 pF holds vcm for the common mode of the pads
Rvt vdd vcm {10k*rspread}
Rvb vcm vss {18k*rspread}
Cvcm vcm vss {2p*cspread}
* local wire load on every internal net
Cw1 t1p vss {0.15f*wscale*cspread}
Cw2 ctp vss {0.15f*wscale*cspread}
Cw3 t2p vss {0.15f*wscale*cspread}
Cw4 t1n vss {0.15f*wscale*cspread}
Cw5 ctn vss {0.15f*wscale*cspread}
Cw6 t2n vss {0.15f*wscale*cspread}
.ends rx_term
