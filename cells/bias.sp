* bias: the reference mirror's input. The bench sinks 20 uA into iref; the diode-connected NMOS
* makes vbn, which the CTLE and PI tails mirror with their own fin counts (lvt, l = 20 nm, the
* same flavour and length as those tails).
.subckt bias iref vbn vdd vss
* diode: 2 fins at 20 uA = 10 uA a fin, about 0.40 V at tt, the density the tails run at
* (the PI's unit tail is 4 fins for 40 uA)
Nd iref iref vss vss nmos_lvt l=20n nfin=2
* RC filter to the tail gates: 2 kohm with 1 pF (80 MHz) keeps switching noise of the PI and
* CTLE tails off each other; no DC current flows in it
Rf iref vbn {2k*rspread}
Cf vbn vss {1p*cspread}
.ends bias
