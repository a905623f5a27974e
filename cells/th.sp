.subckt th inp inn outp outn ck ckb vdd vss
Nnp inp ck  outp vss nmos_slvt l=20n nfin=10  $ slvt: 0.15-0.3 V of Vgs at the 0.40-0.55 V common mode; 10 fins: lag 9.8 ps at ss (12.8 with 6), eye after the tap +4 mV (lane front end)
Npp inp ckb outp vdd pmos_slvt l=20n nfin=10  $ PMOS carries most of the conductance at this common mode; as Nnp
Chp outp vss {2.5f*cspread}                    $ hold cap: about 4.5 fF with the slicers and wire, kT/C about 1 mV rms a side; kept against kickback
Nnn inn ck  outn vss nmos_slvt l=20n nfin=10  $ as Nnp
Npn inn ckb outn vdd pmos_slvt l=20n nfin=10  $ as Npp
Chn outn vss {2.5f*cspread}                    $ as Chp
Ndnp inn vss outp vss nmos_slvt l=20n nfin=10  $ always-off copy of Nnp from the opposite input: cancels the differential feed-through while holding
Ndpp inn vdd outp vdd pmos_slvt l=20n nfin=10  $ always-off copy of Npp, as Ndnp
Ndnn inp vss outn vss nmos_slvt l=20n nfin=10  $ always-off copy of Nnn, as Ndnp
Ndpn inp vdd outn vdd pmos_slvt l=20n nfin=10  $ always-off copy of Npn, as Ndnp
.ends th
