.subckt bias iref vbn vdd vss
Nd iref iref vss vss nmos_lvt l=20n nfin=2  $ diode: 20 uA on 2 fins, 10 uA a fin (about 0.40 V at tt), the density of the PI's 2-fin 20 uA unit tails; lvt like the tails
Rf iref vbn {2k*rspread}  $ with Cf, 80 MHz: keeps the PI's and CTLE's tail switching off each other; no DC current
Cf vbn vss {1p*cspread}  $ as Rf
.ends bias
