rxfe_rlcheck: the rl measurement on known loads (checks the S11 formula of the rl deck)
* port 1: 60 ohm || 300 fF a side (architecture's plain-termination case: about 8.2 dB at 8 GHz)
* port 2: 50 ohm a side (matched: return loss very large)
* port 3: 100 ohm a side (|S11| = 1/3: 9.54 dB at every frequency)
.include header.spice
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
R1p sp ap 50
R1n sn an 50
Rap ap 0 60
Can ap 0 300f
Ran an 0 60
Cap an 0 300f
R2p sp bp 50
R2n sn bn 50
Rbp bp 0 50
Rbn bn 0 50
R3p sp cp 50
R3n sn cn 50
Rcp cp 0 100
Rcn cn 0 100
E1 s1 s1a ap an 2
E2 s2 s1b bp bn 2
E3 s3 s1c cp cn 2
Ea s1a 0 sn sp 1
Eb s1b 0 sn sp 1
Ec s1c 0 sn sp 1
.ac dec 100 10meg 8g
.meas ac rc_at8g find vdb(s1) at=7.99g
.meas ac matched max vdb(s2)
.meas ac r100 max vdb(s3)
.print ac vdb(s1) vdb(s2) vdb(s3)
.end
