* bench_iq: the bench's 8 GHz quadrature clock for the PI (a bench source, not part of the IP).
*
* Each of the four lines is a trapezoid, 0.40 V to 0.70 V (common mode 0.55 V, 0.3 V
* single-ended, 0.6 Vpp differential), 20 ps edges (0-100%), period 125 ps, behind 50 ohm.
* Q lags I by 90 degrees (31.25 ps).
* Time reference: I's differential rising zero crossing (ckip - ckin through 0, going up) is at
*   t = 50 ps + m * 125 ps, m = 0, 1, 2, ...  Q's is 31.25 ps later.
* Before the first edge (t < 40 ps) I is low and Q is low: the operating point is a static one.
.subckt bench_iq ckip ckin ckqp ckqn
Vip sip 0 PULSE(0.40 0.70 40p 20p 20p 42.5p 125p)
Vin sin 0 PULSE(0.70 0.40 40p 20p 20p 42.5p 125p)
Vqp sqp 0 PULSE(0.40 0.70 71.25p 20p 20p 42.5p 125p)
Vqn sqn 0 PULSE(0.70 0.40 71.25p 20p 20p 42.5p 125p)
Rip sip ckip 50
Rin sin ckin 50
Rqp sqp ckqp 50
Rqn sqn ckqn 50
.ends bench_iq
