rc_waves: known waveforms for the wrdata reader and the return-loss measurement
* A 100 ps period square wave (10 ps edges) into 1 kohm and 10 fF (tau 10 ps), written in the three
* wrdata layouts; and the differential input impedance of 120 ohm parallel 150 fF, the plain RC pad
* of *rx16 architecture*, section "Budgets" (return loss), as its real and imaginary parts.
* tests/test_wave.py and tests/test_measure.py run it (ngspice -b) in a scratch folder.
V1 a 0 PULSE(0 0.7 20p 10p 10p 40p 100p)
R1 a b 1k
C1 b 0 10f
I1 0 p AC 1
Rl p 0 120
Cl p 0 150f
.control
tran 2p 200p
linearize
set wr_vecnames
wrdata rc_pairs_named.txt v(a) v(b)
unset wr_vecnames
wrdata rc_pairs_plain.txt v(a) v(b)
set wr_singlescale
set wr_vecnames
wrdata rc_single_named.txt v(a) v(b)
unset wr_singlescale
ac lin 33 0.5e9 16.5e9
wrdata rc_zin_ac.txt real(v(p)) imag(v(p))
.endc
.end
