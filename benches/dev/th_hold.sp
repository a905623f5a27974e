th_hold: one T/H into three slicers: sampling error, hold droop and input capacitance
* Input: +-50 mV differential square wave (common mode 0.45 V) from 50 ohm a side with 3 fF
* (the CTLE's output and wire), toggling 31 ps after each sampling edge (mid-bit), so each
* track phase starts from the opposite sample (a 100 mV step) and each hold phase sees the
* input step.
* Clock: ck/ckb at 8 GHz from CMOS buffers; ck falls (sample) at 125 ps multiples.
* Load: 1 fF of wire and three slicers (code 256, clocked on the opposite phase) a side.
* Figures: sampling error = held value 25 ps after the edge (when the slicers have decided)
* minus the input before the edge (settling plus pedestal); droop = held value 55 ps after the
* edge minus the one at 25 ps (input feed-through and slicer kickback); the clock buffer's
* delay past the nominal edge; input capacitance per side at 1 GHz, tracking and holding.
.include header.spice
.include cells.spice
.param cm=0.45 amp=0.1 dbuf=10p
Vdd vdd 0 {vdd}
Vss vss 0 0
.subckt thh_buf in out vdd vss
Np1 x in vdd vdd pmos_lvt l=20n nfin=3
Nn1 x in vss vss nmos_lvt l=20n nfin=2
Np2 out x vdd vdd pmos_lvt l=20n nfin=16
Nn2 out x vss vss nmos_lvt l=20n nfin=12
Cx x vss {0.15f*wscale*cspread}
.ends thh_buf
Vckr ckr 0 pulse(0 {vdd} {62.5p-dbuf-7.5p} 15p 15p 47.5p 125p)
Vckbr ckbr 0 pulse({vdd} 0 {62.5p-dbuf-7.5p} 15p 15p 47.5p 125p)
Xb1 ckr ck vdd vss thh_buf
Xb2 ckbr ckb vdd vss thh_buf
Cwck ck vss {6f*wscale*cspread}
Cwckb ckb vss {6f*wscale*cspread}
Vsp sp 0 pulse({cm-amp/4} {cm+amp/4} 26.25p 10p 10p 115p 250p) ac 1
Vsn sn 0 pulse({cm+amp/4} {cm-amp/4} 26.25p 10p 10p 115p 250p)
Rsp sp ctp {50*rspread}
Rsn sn ctn {50*rspread}
Cctp ctp vss {1f*cspread+2f*wscale*cspread}
Cctn ctn vss {1f*cspread+2f*wscale*cspread}
Xt ctp ctn outp outn ck ckb vdd vss th
Cwp outp vss {1f*wscale*cspread}
Cwn outn vss {1f*wscale*cspread}
Xs1 outp outn ckb q1 qb1 vdd vss vss vss vss vss vss vss vss vdd vdd vss slicer
Xs2 outp outn ckb q2 qb2 vdd vss vss vss vss vss vss vss vss vdd vdd vss slicer
Xs3 outp outn ckb q3 qb3 vdd vss vss vss vss vss vss vss vss vdd vdd vss slicer
Cq1 q1 vss {2.5f*cspread}
Cq2 q2 vss {2.5f*cspread}
Cq3 q3 vss {2.5f*cspread}
Cb1 qb1 vss {2.5f*cspread}
Cb2 qb2 vss {2.5f*cspread}
Cb3 qb3 vss {2.5f*cspread}
.control
set noaskquit
tran 0.5p 1.2n
let vo = v(outp) - v(outn)
let vi = v(ctp) - v(ctn)
* samples at 750 ps and 875 ps; the input steps 31 ps after each (mid-bit, as data does)
meas tran ckd when v(ck)=0.5*@vdd[dc] fall=1 td=700p
let ckdps = (ckd - 750e-12)*1e12
meas tran ha find vo at=775p
meas tran hb find vo at=900p
meas tran ha2 find vo at=805p
meas tran hb2 find vo at=930p
meas tran ia find vi at=745p
meas tran ib find vi at=870p
let ea = (ha - ia)*1000
let eb = (hb - ib)*1000
let da = (ha2 - ha)*1000
let db = (hb2 - hb)*1000
let iamv = ia*1000
echo "ck_fall_after_nominal_ps" $&ckdps
echo "input_mV" $&iamv "sample_error_mV_at_25ps" $&ea $&eb "droop_mV_25_to_55ps" $&da $&db
ac lin 1 1g 1g
let chold = imag(-i(vsp))/(2*pi*1e9)*1e15 - @cctp[capacitance]*1e15
echo "th_cin_fF_per_side_hold" $&chold
alter @vckr[pulse] = [ 0.7 0.7 0 15p 15p 47.5p 125p ]
alter @vckbr[pulse] = [ 0 0 0 15p 15p 47.5p 125p ]
ac lin 1 1g 1g
let ctrack = imag(-i(vsp))/(2*pi*1e9)*1e15 - @cctp[capacitance]*1e15
echo "th_cin_fF_per_side_track" $&ctrack
.endc
.end
