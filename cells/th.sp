* th: CMOS track-and-hold, one per path (even on ck0, odd on ck180).
* Tracks while ck = 1 (ckb = 0), holds while ck = 0; the sample is the value at the ck fall.
* Each side: a complementary transmission gate into a hold capacitor; the NMOS and PMOS
* inject opposite charges at the clock edge, and the common part of what is left cancels
* between the two sides. Each output drives three slicer input pairs plus 1 fF of wire.
.subckt th inp inn outp outn ck ckb vdd vss
* positive side
Nnp inp ck  outp vss nmos_slvt l=20n nfin=6  $ slvt: Vgs only 0.15-0.3 V at the 0.40-0.55 V common mode; 6 fins: 4 left 7% unsettled at ss
Npp inp ckb outp vdd pmos_slvt l=20n nfin=6  $ PMOS carries most of the conductance at this common mode
Chp outp vss {2.5f*cspread}                   $ hold cap: with the slicers and wire about 4.5 fF, kT/C about 1 mV rms a side
* negative side, the same
Nnn inn ck  outn vss nmos_slvt l=20n nfin=6  $ as Nnp
Npn inn ckb outn vdd pmos_slvt l=20n nfin=6  $ as Npp
Chn outn vss {2.5f*cspread}                   $ as Chp
* cross-coupled always-off copies of the switches: the input's feed-through into the held
* side through the off switch is cancelled by the same coupling
* from the other input, for the differential part
Ndnp inn vss outp vss nmos_slvt l=20n nfin=6  $ off copy of Nnp, from the opposite input
Ndpp inn vdd outp vdd pmos_slvt l=20n nfin=6  $ off copy of Npp
Ndnn inp vss outn vss nmos_slvt l=20n nfin=6  $ off copy of Nnn
Ndpn inp vdd outn vdd pmos_slvt l=20n nfin=6  $ off copy of Npn
.ends th
