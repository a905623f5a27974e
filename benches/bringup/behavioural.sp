* Behavioural stand-ins for the rx16 leaf blocks, for bring-up only: the same subcircuit names
* and ports as cells/ (rx16 block interfaces page), so the bring-up lane swaps them one at a time
* for the transistor blocks. ngspice keeps the first definition of a subcircuit, so the bring-up
* deck includes the transistor files it wants first and this file last. Never part of the
* signed-off lane: XSPICE gates, bridges and ideal switches stand in here, which the product may
* not have. Levels assume the typical corner (0.7 V).

.model bu_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model bu_adcz adc_bridge(in_low=-1u in_high=1u rise_delay=1p fall_delay=1p)
.model bu_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 input_load=1e-15 t_rise=8p t_fall=8p)
.model bu_ff d_dff(clk_delay=12p set_delay=12p reset_delay=12p rise_delay=1p fall_delay=1p)
.model bu_lat d_dlatch(data_delay=10p enable_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model bu_inv d_inverter(rise_delay=2p fall_delay=2p)
.model bu_buf d_buffer(rise_delay=2p fall_delay=2p)
.model bu_and d_and(rise_delay=2p fall_delay=2p)
.model bu_or d_or(rise_delay=2p fall_delay=2p)
.model bu_sw sw(vt=0.35 vh=0 ron=300 roff=1e12)

* input network: 250 fF of pad and ESD capacitance and 50 ohm to vcm, no T-coil
.subckt rx_term padp padn inp inn vcm vdd vss
cpp padp vss 250f
cpn padn vss 250f
rsp padp inp 1
rsn padn inn 1
rtp inp vcm 50
rtn inn vcm 50
rv1 vdd vcm 2.2k
rv2 vcm vss 2.8k
cv vcm vss 10p
.ends rx_term

* CTLE: H(s) = 0.8 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), fz 2.5 GHz, fp 10 and 20 GHz
* (7.7 dB above DC at 8 GHz), 0.45 V output common mode behind 100 ohm a side
.subckt ctle inp inn outp outn pk1 pk0 cal vbn vdd vss
bx x vss v = v(inp, inn)
ah x y bu_ctle
.model bu_ctle s_xfer(gain=0.8 num_coeff=[4 1] den_coeff=[0.5 1.5 1] denormalized_freq=6.2832e10)
ep op vss vol = '0.45 + 0.5*v(y)'
en on vss vol = '0.45 - 0.5*v(y)'
rp op outp 100
rn on outn 100
.ends ctle

* track-and-hold: a 300 ohm switch closed while ck = 1 and 5 fF of hold capacitance a side
.subckt th inp inn outp outn ck ckb vdd vss
sp inp outp ck vss bu_sw
sn inn outn ck vss bu_sw
chp outp vss 5f
chn outn vss 5f
.ends th

* slicer: decides sign(v(inp) - v(inn) - threshold) at the rising edge of ck, holds it until the
* next; threshold = (c - 256) * 1.5 mV
.subckt slicer inp inn ck q qb c8 c7 c6 c5 c4 c3 c2 c1 c0 rstn vdd vss
bd d vss v = 'v(inp, inn) - 1.5m*((256*v(c8) + 128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4)
+ + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0))/v(vdd) - 256)'
aad [d ck] [dd dck] bu_adcz
aff dd dck NULL NULL dq dqb bu_ff
ada [dq dqb] [q qb] bu_dac
.ends slicer

* unrolled first tap: de = (previous odd bit) ? dhe : dle through a latch open while ck0 = 1,
* do likewise on ck180; frc forces the previous bit to fval; errors through the same latches
.subckt dfe_sel dhe dle dho dlo ee eo frc fval rstn ck0 ck180 de do ye yo vdd vss
aad [dhe dle dho dlo ee eo frc fval ck0 ck180] [a_he a_le a_ho a_lo a_ee a_eo a_frc a_fv a_c0 a_c180] bu_adc
ainf a_frc a_nfrc bu_inv
afe1 [a_frc a_fv] fe1 bu_and
afe2 [a_nfrc q_o] fe2 bu_and
ase [fe1 fe2] sel_e bu_or
afo2 [a_nfrc q_e] fo2 bu_and
aso [fe1 fo2] sel_o bu_or
anse sel_e nsel_e bu_inv
anso sel_o nsel_o bu_inv
ame1 [a_he sel_e] me1 bu_and
ame2 [a_le nsel_e] me2 bu_and
ame [me1 me2] m_e bu_or
amo1 [a_ho sel_o] mo1 bu_and
amo2 [a_lo nsel_o] mo2 bu_and
amo [mo1 mo2] m_o bu_or
ale m_e a_c0 NULL NULL q_e NULL bu_lat
alo m_o a_c180 NULL NULL q_o NULL bu_lat
alee a_ee a_c0 NULL NULL q_ye NULL bu_lat
aleo a_eo a_c180 NULL NULL q_yo NULL bu_lat
ada [q_e q_o q_ye q_yo] [de do ye yo] bu_dac
.ends dfe_sel

* 1:8 demultiplexer: even bits shift in at ck0's fall (de holds while ck0 = 0), odd bits at
* ck180's fall, and the word loads on ck2's falling edge; q0 is the earliest bit
.subckt demux de do ck0 ck180 ck4 ck2 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
aad [de do ck0 ck180 ck2] [a_de a_do a_c0 a_c180 a_c2] bu_adc
ainv a_c2 a_c2b bu_inv
ae0 a_de a_c180 NULL NULL e0 NULL bu_ff
ae1 e0 a_c180 NULL NULL e1 NULL bu_ff
ae2 e1 a_c180 NULL NULL e2 NULL bu_ff
ae3 e2 a_c180 NULL NULL e3 NULL bu_ff
ao0 a_do a_c0 NULL NULL o0 NULL bu_ff
ao1 o0 a_c0 NULL NULL o1 NULL bu_ff
ao2 o1 a_c0 NULL NULL o2 NULL bu_ff
ao3 o2 a_c0 NULL NULL o3 NULL bu_ff
aw0 e3 a_c2b NULL NULL w0 NULL bu_ff
aw1 o3 a_c2b NULL NULL w1 NULL bu_ff
aw2 e2 a_c2b NULL NULL w2 NULL bu_ff
aw3 o2 a_c2b NULL NULL w3 NULL bu_ff
aw4 e1 a_c2b NULL NULL w4 NULL bu_ff
aw5 o1 a_c2b NULL NULL w5 NULL bu_ff
aw6 e0 a_c2b NULL NULL w6 NULL bu_ff
aw7 o0 a_c2b NULL NULL w7 NULL bu_ff
ada [w0 w1 w2 w3 w4 w5 w6 w7] [q0 q1 q2 q3 q4 q5 q6 q7] bu_dac
.ends demux

* interpolator: out = cos(theta) I + sin(theta) Q, theta = 2 pi code / 128 (later with the code)
.subckt pi ckip ckin ckqp ckqn pc6 pc5 pc4 pc3 pc2 pc1 pc0 ckr rstn outp outn vbn vdd vss
bth th vss v = '6.2831853/128*(64*v(pc6) + 32*v(pc5) + 16*v(pc4) + 8*v(pc3) + 4*v(pc2)
+ + 2*v(pc1) + v(pc0))/v(vdd)'
bw w vss v = 'cos(v(th))*v(ckip, ckin) + sin(v(th))*v(ckqp, ckqn)'
ep outp vss vol = '0.5 + 0.5*v(w)'
en outn vss vol = '0.5 - 0.5*v(w)'
.ends pi

* clock generator: comparator to CMOS, ck0/ck180, dividers toggling on rising edges, reset low
.subckt clkgen inp inn rstn ck0 ck180 ck4 ck2 clk1g ckr vdd vss
bd d vss v = 'v(inp, inn)'
aad [d] [a_c] bu_adcz
ar [rstn] [a_rn] bu_adc
arst a_rn a_rst bu_inv
ab a_c c0 bu_buf
ai a_c c180 bu_inv
ad4 n4 c0 NULL a_rst c4 n4 bu_ff
ad2 n2 c4 NULL a_rst c2 n2 bu_ff
ad1 n1 c2 NULL a_rst c1 n1 bu_ff
ada [c0 c180 c4 c2 c1 c1] [ck0 ck180 ck4 ck2 clk1g ckr] bu_dac
.ends clkgen

* bias: the 20 uA reference into a resistor, vbn a fixed 0.4 V
.subckt bias iref vbn vdd vss
rr iref vss 10k
r1 vdd vbn 3k
r2 vbn vss 4k
.ends bias
