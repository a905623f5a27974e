slicer_dac: threshold against code, by bisection on a DC differential input
* The slicer alone; its input comes from 50 ohm a side (the T/H's hold node in the lane) at
* a 0.45 V common mode. Clock: 8 GHz from a two-inverter CMOS buffer through 6 fF of wire.
* q and qb each drive 1 fF of wire and two inverter gates (the dfe_sel-like load).
* For each code, 14 bisection steps (0.055 mV) over +-450 mV; each step is a 4-cycle transient and reads
* the decision of the last cycle from q during its hold phase. Codes: 256, 256+-64, 256+-200,
* the ends, the carries 255/256/257, 127/128, 383/384 (DNL), and LSB and range at input common
* modes 0.40 and 0.55 V.
.include header.spice
.include cells.spice
.param cm=0.45
Vdd vdd 0 {vdd}
Vss vss 0 0
* clock buffer (bench stand-in for clkgen)
Vckr ckr 0 pulse(0 {vdd} 0 15p 15p 47.5p 125p)
Nb1p ckx ckr vdd vdd pmos_lvt l=20n nfin=2
Nb1n ckx ckr vss vss nmos_lvt l=20n nfin=2
Nb2p ck ckx vdd vdd pmos_lvt l=20n nfin=6
Nb2n ck ckx vss vss nmos_lvt l=20n nfin=4
Cwck ck vss {6f*wscale*cspread}
Cwckx ckx vss {0.15f*wscale*cspread}
* input
Vip sp 0 0.45
Vin sn 0 0.45
Rip sp inp {50*rspread}
Rin sn inn {50*rspread}
Cip inp vss {1f*wscale*cspread}
Cin inn vss {1f*wscale*cspread}
* code bits (static CMOS levels)
Vc8 c8 0 {vdd}
Vc7 c7 0 0
Vc6 c6 0 0
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Xs inp inn ck q qb c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vdd vss slicer
* output load: wire plus two inverter gates each
Cwq q vss {1f*wscale*cspread}
Cwqb qb vss {1f*wscale*cspread}
Nlq1p lq1 q vdd vdd pmos_lvt l=20n nfin=2
Nlq1n lq1 q vss vss nmos_lvt l=20n nfin=2
Nlq2p lq2 q vdd vdd pmos_lvt l=20n nfin=2
Nlq2n lq2 q vss vss nmos_lvt l=20n nfin=2
Nlb1p lb1 qb vdd vdd pmos_lvt l=20n nfin=2
Nlb1n lb1 qb vss vss nmos_lvt l=20n nfin=2
Nlb2p lb2 qb vdd vdd pmos_lvt l=20n nfin=2
Nlb2n lb2 qb vss vss nmos_lvt l=20n nfin=2
Clq1 lq1 vss {0.15f*wscale*cspread}
Clq2 lq2 vss {0.15f*wscale*cspread}
Clb1 lb1 vss {0.15f*wscale*cspread}
Clb2 lb2 vss {0.15f*wscale*cspread}
.control
set noaskquit
let vs = @vdd[dc]
* (common mode, code) pairs: the codes of the threshold scan at 0.45 V, the major carries for DNL,
* then LSB and range at the ends of the CTLE's common-mode range
let cms = vector(21)
let codes = vector(21)
compose cms values 0.45 0.45 0.45 0.45 0.45 0.45 0.45 0.45 0.45 0.45 0.45 0.45 0.45 0.40 0.40 0.40 0.40 0.55 0.55 0.55 0.55
compose codes values 0 56 192 256 320 456 511 255 257 127 128 383 384 0 192 320 511 0 192 320 511
let th = vector(21)
let i = 0
while i < 21
  let code = codes[i]
  let vcm = cms[i]
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32) - 2*floor(code/64)
  let b6 = floor(code/64) - 2*floor(code/128)
  let b7 = floor(code/128) - 2*floor(code/256)
  let b8 = floor(code/256) - 2*floor(code/512)
  alter vc0 dc = b0*vs
  alter vc1 dc = b1*vs
  alter vc2 dc = b2*vs
  alter vc3 dc = b3*vs
  alter vc4 dc = b4*vs
  alter vc5 dc = b5*vs
  alter vc6 dc = b6*vs
  alter vc7 dc = b7*vs
  alter vc8 dc = b8*vs
  let lo = -0.45
  let hi = 0.45
  let k = 0
  while k < 14
    let x = (lo + hi)/2
    alter vip dc = vcm + x/2
    alter vin dc = vcm - x/2
    tran 1p 500p
    let qend = v(q)[length(v(q))-1]
    if qend > vs/2
      let hi = x
    else
      let lo = x
    end
    destroy
    let k = k + 1
  end
  let th[i] = (lo + hi)/2
  let thmv = th[i]*1000
  echo "cm" $&vcm "code" $&code "threshold_mV" $&thmv
  let i = i + 1
end
let lsb = (th[4] - th[2])/128
let lsbmv = lsb*1000
let off = th[3]*1000
echo "lsb_mV" $&lsbmv "offset_mV_at_256" $&off
let dnl1 = (th[3] - th[7])/lsb - 1
let dnl2 = (th[8] - th[3])/lsb - 1
let dnl3 = (th[10] - th[9])/lsb - 1
let dnl4 = (th[12] - th[11])/lsb - 1
echo "dnl_lsb 255-256" $&dnl1 "256-257" $&dnl2 "127-128" $&dnl3 "383-384" $&dnl4
let l40 = (th[15] - th[14])/128*1000
let l55 = (th[19] - th[18])/128*1000
echo "lsb_mV cm0.40" $&l40 "cm0.55" $&l55
quit
.endc
.end
