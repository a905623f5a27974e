ctle AC: gain from inp/inn to outp/outn for each pk code, through the termination from 50 ohm
.include header.spice
.include cells.spice
* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 20u
Xb iref vbn vdd vss bias
* differential AC source, 50 ohm a side, AC coupled
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Ccp sp sp1 100n
Ccn sn sn1 100n
Rsp sp1 padp 50
Rsn sn1 padn 50
Xt padp padn tp tn vcm vdd vss rx_term
* wire from the termination to the ctle, 10 um
Cwtp tp vss {2f*wscale*cspread}
Cwtn tn vss {2f*wscale*cspread}
Vpk1 pk1 0 0
Vpk0 pk0 0 0
Vcal cal 0 0
Xc tp tn op on pk1 pk0 cal vbn vdd vss ctle
* load: 2 fF wire (ctle to th, 10 um) and two real T/H instances, both held tracking (ck = 1,
* the heavier state); each T/H output carries its 5 um wire (1 fF) and three slicer inputs
* (about 0.4 fF each)
Vck ckt 0 {vdd}
Vckb ckbt 0 0
Cwop op vss {2f*wscale*cspread}
Cwon on vss {2f*wscale*cspread}
Xthe op on tep ten ckt ckbt vdd vss th
Xtho op on top ton ckt ckbt vdd vss th
Clte1 tep vss {2.2f*cspread}
Clte2 ten vss {2.2f*cspread}
Clto1 top vss {2.2f*cspread}
Clto2 ton vss {2.2f*cspread}
* second copy for the input capacitance: driven straight at its inputs, +-0.5 V AC
Vip ip 0 dc 0.45 ac 0.5
Vin in 0 dc 0.45 ac -0.5
Xc2 ip in op2 on2 pk1 pk0 cal vbn vdd vss ctle
Cwop2 op2 vss {2f*wscale*cspread}
Cwon2 on2 vss {2f*wscale*cspread}
Xthe2 op2 on2 tep2 ten2 ckt ckbt vdd vss th
Xtho2 op2 on2 top2 ton2 ckt ckbt vdd vss th
Clt2a tep2 vss {2.2f*cspread}
Clt2b ten2 vss {2.2f*cspread}
Clt2c top2 vss {2.2f*cspread}
Clt2d ton2 vss {2.2f*cspread}
.control
op
print v(op) v(on) v(tp) v(xc.sp) v(vbn) v(xc.gp) i(vdd) i(vip)
* supply current of the ctle alone: the second copy draws the same
print -i(vdd)/2
foreach code 0 1 2 3
  let b1 = floor($code/2)
  let b0 = $code - 2*b1
  alter vpk1 dc = b1*0.7
  alter vpk0 dc = b0*0.7
  ac dec 40 100meg 100g
  let g = db(v(op,on)/v(tp,tn))
  let cin = -imag(i(vip))/(2*pi*frequency*0.5)
  meas ac cin1g find cin at=1g
  meas ac gdc find g at=100meg
  meas ac g8 find g at=8g
  meas ac gmax max g
  let gc = gmax - 3
  meas ac f3 when g=gc fall=last
  echo "code $code"
  print gdc g8 gmax f3 cin1g
end
.endc
.end
