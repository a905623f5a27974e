th_pair: the even and odd T/H on one CTLE-like driver, each into three slicers
* Stand-in for the CTLE output: a differential source of 50 ohm a side ({rs}) with 1 fF
* of output capacitance and 2 fF of wire a side. Two copies of the whole path run side by
* side: copy A gets 48 bits of PRBS7 (seed all ones), copy B the same bits with bits
* 11, 20, 33, 38 inverted. For a flipped bit k, the change it leaves in sample k+1
* (taken by the other T/H) over its change in sample k is the one-sample memory term: the
* charge sharing of the T/H pair plus what the track phase has not settled (DR-10).
* Decisions: each T/H drives slicers at codes 253, 256 and 259 (-4.5, 0, +4.5 mV at
* 1.5 mV a code); with amp = 20 mV of eye all six must match the bits sent.
* Clocks: 8 GHz, four CMOS buffers (ck0, ck0b, ck180, ck180b) from 15 ps edged sources.
* Bench time: bit n is sampled at 250 ps + n*62.5 ps (even bits on ck0 falls).
.include header.spice
.include cells.spice
.param cm=0.45 amp=0.02 rs=50 dbuf=10p
Vdd vdd 0 {vdd}
Vss vss 0 0
.subckt thb_buf in out vdd vss
Np1 x in vdd vdd pmos_lvt l=20n nfin=3
Nn1 x in vss vss nmos_lvt l=20n nfin=2
Np2 out x vdd vdd pmos_lvt l=20n nfin=16
Nn2 out x vss vss nmos_lvt l=20n nfin=12
Cx x vss {0.15f*wscale*cspread}
.ends thb_buf
* phase sources: ckr0 high from 62.5 to 125 ps (mod 125), ckr180 its complement
Vckr0 ckr0 0 pulse(0 {vdd} {62.5p-dbuf-7.5p} 15p 15p 47.5p 125p)
Vckr180 ckr180 0 pulse({vdd} 0 {62.5p-dbuf-7.5p} 15p 15p 47.5p 125p)
Xb0 ckr0 ck0 vdd vss thb_buf
Xb0b ckr180 ck0b vdd vss thb_buf
Xb180 ckr180 ck180 vdd vss thb_buf
Xb180b ckr0 ck180b vdd vss thb_buf
Cwck0 ck0 vss {6f*wscale*cspread}
Cwck180 ck180 vss {6f*wscale*cspread}
Cwck0b ck0b vss {6f*wscale*cspread}
Cwck180b ck180b vss {6f*wscale*cspread}
* code levels
.subckt thb_path sp sn ck0 ck0b ck180 ck180b vdd vss
Rsp sp ctp {rs*rspread}
Rsn sn ctn {rs*rspread}
Cctp ctp vss {1f*cspread+2f*wscale*cspread}
Cctn ctn vss {1f*cspread+2f*wscale*cspread}
Xte ctp ctn ep en ck0 ck0b vdd vss th
Xto ctp ctn op on ck180 ck180b vdd vss th
Cwep ep vss {1f*wscale*cspread}
Cwen en vss {1f*wscale*cspread}
Cwop op vss {1f*wscale*cspread}
Cwon on vss {1f*wscale*cspread}
* even slicers evaluate on ck180, odd on ck0; codes 256 (1 0000 0000), 259 (1 0000 0011), 253 (0 1111 1101)
Xse0 ep en ck180 qe0 qbe0 vdd vss vss vss vss vss vss vss vss vdd vdd vss slicer
Xse1 ep en ck180 qe1 qbe1 vdd vss vss vss vss vss vss vdd vdd vdd vdd vss slicer
Xse2 ep en ck180 qe2 qbe2 vss vdd vdd vdd vdd vdd vdd vss vdd vdd vdd vss slicer
Xso0 op on ck0 qo0 qbo0 vdd vss vss vss vss vss vss vss vss vdd vdd vss slicer
Xso1 op on ck0 qo1 qbo1 vdd vss vss vss vss vss vss vdd vdd vdd vdd vss slicer
Xso2 op on ck0 qo2 qbo2 vss vdd vdd vdd vdd vdd vdd vss vdd vdd vdd vss slicer
* each q and qb: 1 fF of wire plus two inverter gates, about 1.5 fF more
Cqe0 qe0 vss {2.5f*cspread}
Cqe1 qe1 vss {2.5f*cspread}
Cqe2 qe2 vss {2.5f*cspread}
Cqo0 qo0 vss {2.5f*cspread}
Cqo1 qo1 vss {2.5f*cspread}
Cqo2 qo2 vss {2.5f*cspread}
Cbe0 qbe0 vss {2.5f*cspread}
Cbe1 qbe1 vss {2.5f*cspread}
Cbe2 qbe2 vss {2.5f*cspread}
Cbo0 qbo0 vss {2.5f*cspread}
Cbo1 qbo1 vss {2.5f*cspread}
Cbo2 qbo2 vss {2.5f*cspread}
.ends thb_path
XA spa sna ck0 ck0b ck180 ck180b vdd vss thb_path
XB spb snb ck0 ck0b ck180 ck180b vdd vss thb_path
VAp spa 0 pwl(
+ 250p {cm-amp/4} 586.25p {cm-amp/4} 601.25p {cm+amp/4} 648.75p {cm+amp/4} 663.75p {cm-amp/4}
+ 961.25p {cm-amp/4} 976.25p {cm+amp/4} 1086.25p {cm+amp/4} 1101.25p {cm-amp/4}
+ 1336.25p {cm-amp/4} 1351.25p {cm+amp/4} 1398.75p {cm+amp/4} 1413.75p {cm-amp/4}
+ 1461.25p {cm-amp/4} 1476.25p {cm+amp/4} 1523.75p {cm+amp/4} 1538.75p {cm-amp/4}
+ 1711.25p {cm-amp/4} 1726.25p {cm+amp/4} 1961.25p {cm+amp/4} 1976.25p {cm-amp/4}
+ 2086.25p {cm-amp/4} 2101.25p {cm+amp/4} 2148.75p {cm+amp/4} 2163.75p {cm-amp/4}
+ 2336.25p {cm-amp/4} 2351.25p {cm+amp/4} 2398.75p {cm+amp/4} 2413.75p {cm-amp/4}
+ 2461.25p {cm-amp/4} 2476.25p {cm+amp/4} 2586.25p {cm+amp/4} 2601.25p {cm-amp/4}
+ 2711.25p {cm-amp/4} 2726.25p {cm+amp/4} 2898.75p {cm+amp/4} 2913.75p {cm-amp/4}
+ 2961.25p {cm-amp/4} 2976.25p {cm+amp/4} 3023.75p {cm+amp/4} 3038.75p {cm-amp/4}
+ 3086.25p {cm-amp/4} 3101.25p {cm+amp/4} 3148.75p {cm+amp/4} 3163.75p {cm-amp/4}
+ 3250p {cm-amp/4} )
VAn sna 0 pwl(
+ 250p {cm+amp/4} 586.25p {cm+amp/4} 601.25p {cm-amp/4} 648.75p {cm-amp/4} 663.75p {cm+amp/4}
+ 961.25p {cm+amp/4} 976.25p {cm-amp/4} 1086.25p {cm-amp/4} 1101.25p {cm+amp/4}
+ 1336.25p {cm+amp/4} 1351.25p {cm-amp/4} 1398.75p {cm-amp/4} 1413.75p {cm+amp/4}
+ 1461.25p {cm+amp/4} 1476.25p {cm-amp/4} 1523.75p {cm-amp/4} 1538.75p {cm+amp/4}
+ 1711.25p {cm+amp/4} 1726.25p {cm-amp/4} 1961.25p {cm-amp/4} 1976.25p {cm+amp/4}
+ 2086.25p {cm+amp/4} 2101.25p {cm-amp/4} 2148.75p {cm-amp/4} 2163.75p {cm+amp/4}
+ 2336.25p {cm+amp/4} 2351.25p {cm-amp/4} 2398.75p {cm-amp/4} 2413.75p {cm+amp/4}
+ 2461.25p {cm+amp/4} 2476.25p {cm-amp/4} 2586.25p {cm-amp/4} 2601.25p {cm+amp/4}
+ 2711.25p {cm+amp/4} 2726.25p {cm-amp/4} 2898.75p {cm-amp/4} 2913.75p {cm+amp/4}
+ 2961.25p {cm+amp/4} 2976.25p {cm-amp/4} 3023.75p {cm-amp/4} 3038.75p {cm+amp/4}
+ 3086.25p {cm+amp/4} 3101.25p {cm-amp/4} 3148.75p {cm-amp/4} 3163.75p {cm+amp/4}
+ 3250p {cm+amp/4} )
VBp spb 0 pwl(
+ 250p {cm-amp/4} 586.25p {cm-amp/4} 601.25p {cm+amp/4} 648.75p {cm+amp/4} 663.75p {cm-amp/4}
+ 898.75p {cm-amp/4} 913.75p {cm+amp/4} 1086.25p {cm+amp/4} 1101.25p {cm-amp/4}
+ 1336.25p {cm-amp/4} 1351.25p {cm+amp/4} 1398.75p {cm+amp/4} 1413.75p {cm-amp/4}
+ 1711.25p {cm-amp/4} 1726.25p {cm+amp/4} 1961.25p {cm+amp/4} 1976.25p {cm-amp/4}
+ 2086.25p {cm-amp/4} 2101.25p {cm+amp/4} 2148.75p {cm+amp/4} 2163.75p {cm-amp/4}
+ 2273.75p {cm-amp/4} 2288.75p {cm+amp/4} 2398.75p {cm+amp/4} 2413.75p {cm-amp/4}
+ 2461.25p {cm-amp/4} 2476.25p {cm+amp/4} 2648.75p {cm+amp/4} 2663.75p {cm-amp/4}
+ 2711.25p {cm-amp/4} 2726.25p {cm+amp/4} 2898.75p {cm+amp/4} 2913.75p {cm-amp/4}
+ 2961.25p {cm-amp/4} 2976.25p {cm+amp/4} 3023.75p {cm+amp/4} 3038.75p {cm-amp/4}
+ 3086.25p {cm-amp/4} 3101.25p {cm+amp/4} 3148.75p {cm+amp/4} 3163.75p {cm-amp/4}
+ 3250p {cm-amp/4} )
VBn snb 0 pwl(
+ 250p {cm+amp/4} 586.25p {cm+amp/4} 601.25p {cm-amp/4} 648.75p {cm-amp/4} 663.75p {cm+amp/4}
+ 898.75p {cm+amp/4} 913.75p {cm-amp/4} 1086.25p {cm-amp/4} 1101.25p {cm+amp/4}
+ 1336.25p {cm+amp/4} 1351.25p {cm-amp/4} 1398.75p {cm-amp/4} 1413.75p {cm+amp/4}
+ 1711.25p {cm+amp/4} 1726.25p {cm-amp/4} 1961.25p {cm-amp/4} 1976.25p {cm+amp/4}
+ 2086.25p {cm+amp/4} 2101.25p {cm-amp/4} 2148.75p {cm-amp/4} 2163.75p {cm+amp/4}
+ 2273.75p {cm+amp/4} 2288.75p {cm-amp/4} 2398.75p {cm-amp/4} 2413.75p {cm+amp/4}
+ 2461.25p {cm+amp/4} 2476.25p {cm-amp/4} 2648.75p {cm-amp/4} 2663.75p {cm+amp/4}
+ 2711.25p {cm+amp/4} 2726.25p {cm-amp/4} 2898.75p {cm-amp/4} 2913.75p {cm+amp/4}
+ 2961.25p {cm+amp/4} 2976.25p {cm-amp/4} 3023.75p {cm-amp/4} 3038.75p {cm+amp/4}
+ 3086.25p {cm+amp/4} 3101.25p {cm-amp/4} 3148.75p {cm-amp/4} 3163.75p {cm+amp/4}
+ 3250p {cm+amp/4} )
.control
set noaskquit
let vs = @vdd[dc]
tran 0.5p 3290.0p
let bits = vector(48)
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0
let bitsb = vector(48)
compose bitsb values 0 0 0 0 0 0 1 0 0 0 0 1 1 1 0 0 0 0 1 0 0 0 0 0 1 1 1 1 0 0 1 0 0 1 1 0 1 1 1 0 1 1 1 0 1 0 1 0
let errs = 0
let ones = 0
let hea = v(xa.ep) - v(xa.en)
let heb = v(xb.ep) - v(xb.en)
let hoa = v(xa.op) - v(xa.on)
let hob = v(xb.op) - v(xb.on)
let hcta = v(xa.ctp) - v(xa.ctn)
let hctb = v(xb.ctp) - v(xb.ctn)
let n = 0
let sa = vector(48)
let sb = vector(48)
let ca = vector(48)
let cb = vector(48)
while n < 48
  let ts = 250e-12 + n*62.5e-12
  let tq = ts + 100e-12
  let ta = ts + 2e-12
  if n - 2*floor(n/2) = 0
    meas tran a1 find v(xa.qe0) at=$&tq
    meas tran a2 find v(xa.qe1) at=$&tq
    meas tran a3 find v(xa.qe2) at=$&tq
    meas tran b1 find v(xb.qe0) at=$&tq
    meas tran b2 find v(xb.qe1) at=$&tq
    meas tran b3 find v(xb.qe2) at=$&tq
    meas tran hsa find hea at=$&ta
    meas tran hsb find heb at=$&ta
  else
    meas tran a1 find v(xa.qo0) at=$&tq
    meas tran a2 find v(xa.qo1) at=$&tq
    meas tran a3 find v(xa.qo2) at=$&tq
    meas tran b1 find v(xb.qo0) at=$&tq
    meas tran b2 find v(xb.qo1) at=$&tq
    meas tran b3 find v(xb.qo2) at=$&tq
    meas tran hsa find hoa at=$&ta
    meas tran hsb find hob at=$&ta
  end
  meas tran hca find hcta at=$&ts
  meas tran hcb find hctb at=$&ts
  let sa[n] = hsa
  let sb[n] = hsb
  let ca[n] = hca
  let cb[n] = hcb
  let da = (a1 gt vs/2) + (a2 gt vs/2) + (a3 gt vs/2)
  let db = (b1 gt vs/2) + (b2 gt vs/2) + (b3 gt vs/2)
  let errs = errs + abs(da - 3*bits[n]) + abs(db - 3*bitsb[n])
  let ones = ones + da + db
  let n = n + 1
end
echo "ones_decided" $&ones "decision_errors" $&errs "of" 576
let mem = (sa[12] - sb[12])/(sa[11] - sb[11])
let ctl = (ca[12] - cb[12])/(sa[11] - sb[11])
let dk = (sa[11] - sb[11])*1000
echo "flip 11 dsample_mV" $&dk "memory_term" $&mem "ctle_node_term" $&ctl
let mem = (sa[21] - sb[21])/(sa[20] - sb[20])
let ctl = (ca[21] - cb[21])/(sa[20] - sb[20])
let dk = (sa[20] - sb[20])*1000
echo "flip 20 dsample_mV" $&dk "memory_term" $&mem "ctle_node_term" $&ctl
let mem = (sa[34] - sb[34])/(sa[33] - sb[33])
let ctl = (ca[34] - cb[34])/(sa[33] - sb[33])
let dk = (sa[33] - sb[33])*1000
echo "flip 33 dsample_mV" $&dk "memory_term" $&mem "ctle_node_term" $&ctl
let mem = (sa[39] - sb[39])/(sa[38] - sb[38])
let ctl = (ca[39] - cb[39])/(sa[38] - sb[38])
let dk = (sa[38] - sb[38])*1000
echo "flip 38 dsample_mV" $&dk "memory_term" $&mem "ctle_node_term" $&ctl
quit
.endc
.end
