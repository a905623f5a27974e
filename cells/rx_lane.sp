.subckt rx_lane padp padn ckip ckin ckqp ckqn iref rstn
+ pc6 pc5 pc4 pc3 pc2 pc1 pc0 pk1 pk0 cal frc fval
+ c_dhe8 c_dhe7 c_dhe6 c_dhe5 c_dhe4 c_dhe3 c_dhe2 c_dhe1 c_dhe0
+ c_dle8 c_dle7 c_dle6 c_dle5 c_dle4 c_dle3 c_dle2 c_dle1 c_dle0
+ c_ee8 c_ee7 c_ee6 c_ee5 c_ee4 c_ee3 c_ee2 c_ee1 c_ee0
+ c_dho8 c_dho7 c_dho6 c_dho5 c_dho4 c_dho3 c_dho2 c_dho1 c_dho0
+ c_dlo8 c_dlo7 c_dlo6 c_dlo5 c_dlo4 c_dlo3 c_dlo2 c_dlo1 c_dlo0
+ c_eo8 c_eo7 c_eo6 c_eo5 c_eo4 c_eo3 c_eo2 c_eo1 c_eo0
+ qd7 qd6 qd5 qd4 qd3 qd2 qd1 qd0 qe7 qe6 qe5 qe4 qe3 qe2 qe1 qe0 clk1g vdd vss

* input network and equaliser
xterm padp padn tinp tinn vcm vdd vss rx_term
cw_tinp tinp vss {2f*wscale*cspread}   $ in to ctle, 10 um
cw_tinn tinn vss {2f*wscale*cspread}
xbias iref vbn vdd vss bias
xctle tinp tinn eqp eqn pk1 pk0 cal vbn vdd vss ctle
cw_eqp eqp vss {2f*wscale*cspread}     $ ctle to th, 10 um
cw_eqn eqn vss {2f*wscale*cspread}

* half-rate track-and-holds: even samples at the ck0 fall, odd at the ck180 fall
xthe eqp eqn the_p the_n ck0 ck180 vdd vss th
xtho eqp eqn tho_p tho_n ck180 ck0 vdd vss th
cw_the_p the_p vss {1f*wscale*cspread}   $ th to slicers, 5 um
cw_the_n the_n vss {1f*wscale*cspread}   $ th to slicers, 5 um
cw_tho_p tho_p vss {1f*wscale*cspread}   $ th to slicers, 5 um
cw_tho_n tho_n vss {1f*wscale*cspread}   $ th to slicers, 5 um

* slicers: even ones evaluate while ck180 = 1, odd ones while ck0 = 1
xs_dhe the_p the_n ck180 dhe dhe_b c_dhe8 c_dhe7 c_dhe6 c_dhe5 c_dhe4 c_dhe3 c_dhe2 c_dhe1 c_dhe0 rstn vdd vss slicer
xs_dle the_p the_n ck180 dle dle_b c_dle8 c_dle7 c_dle6 c_dle5 c_dle4 c_dle3 c_dle2 c_dle1 c_dle0 rstn vdd vss slicer
xs_ee the_p the_n ck180 ee ee_b c_ee8 c_ee7 c_ee6 c_ee5 c_ee4 c_ee3 c_ee2 c_ee1 c_ee0 rstn vdd vss slicer
xs_dho tho_p tho_n ck0 dho dho_b c_dho8 c_dho7 c_dho6 c_dho5 c_dho4 c_dho3 c_dho2 c_dho1 c_dho0 rstn vdd vss slicer
xs_dlo tho_p tho_n ck0 dlo dlo_b c_dlo8 c_dlo7 c_dlo6 c_dlo5 c_dlo4 c_dlo3 c_dlo2 c_dlo1 c_dlo0 rstn vdd vss slicer
xs_eo tho_p tho_n ck0 eo eo_b c_eo8 c_eo7 c_eo6 c_eo5 c_eo4 c_eo3 c_eo2 c_eo1 c_eo0 rstn vdd vss slicer

* unrolled first tap and the error bits' matching latches
xsel dhe dle dho dlo ee eo frc fval rstn ck0 ck180 de do ye yo vdd vss dfe_sel

* 1:8 demultiplexers, data and errors
xdmd de do ck0 ck180 ck4 ck2 qd7 qd6 qd5 qd4 qd3 qd2 qd1 qd0 vdd vss demux
xdme ye yo ck0 ck180 ck4 ck2 qe7 qe6 qe5 qe4 qe3 qe2 qe1 qe0 vdd vss demux
cw_qd0 qd0 vss {4f*wscale*cspread}   $ demux to the logic, 20 um
cw_qd1 qd1 vss {4f*wscale*cspread}   $ demux to the logic, 20 um
cw_qd2 qd2 vss {4f*wscale*cspread}   $ demux to the logic, 20 um
cw_qd3 qd3 vss {4f*wscale*cspread}   $ demux to the logic, 20 um
cw_qd4 qd4 vss {4f*wscale*cspread}   $ demux to the logic, 20 um
cw_qd5 qd5 vss {4f*wscale*cspread}   $ demux to the logic, 20 um
cw_qd6 qd6 vss {4f*wscale*cspread}   $ demux to the logic, 20 um
cw_qd7 qd7 vss {4f*wscale*cspread}   $ demux to the logic, 20 um
cw_qe0 qe0 vss {4f*wscale*cspread}   $ demux to the logic, 20 um
cw_qe1 qe1 vss {4f*wscale*cspread}   $ demux to the logic, 20 um
cw_qe2 qe2 vss {4f*wscale*cspread}   $ demux to the logic, 20 um
cw_qe3 qe3 vss {4f*wscale*cspread}   $ demux to the logic, 20 um
cw_qe4 qe4 vss {4f*wscale*cspread}   $ demux to the logic, 20 um
cw_qe5 qe5 vss {4f*wscale*cspread}   $ demux to the logic, 20 um
cw_qe6 qe6 vss {4f*wscale*cspread}   $ demux to the logic, 20 um
cw_qe7 qe7 vss {4f*wscale*cspread}   $ demux to the logic, 20 um

* clock path: interpolator and clock generator
xpi ckip ckin ckqp ckqn pc6 pc5 pc4 pc3 pc2 pc1 pc0 ckr rstn pio_p pio_n vbn vdd vss pi
cw_piop pio_p vss {2f*wscale*cspread}  $ pi to clkgen, 10 um
cw_pion pio_n vss {2f*wscale*cspread}
xclk pio_p pio_n rstn ck0 ck180 ck4 ck2 clk1g ckr vdd vss clkgen
cw_ck0 ck0 vss {6f*wscale*cspread}     $ ck0 to th and slicers, 30 um
cw_ck180 ck180 vss {6f*wscale*cspread} $ ck180 to th and slicers, 30 um
cw_ck4 ck4 vss {4f*wscale*cspread}     $ clkgen to demux, 20 um
cw_ck2 ck2 vss {4f*wscale*cspread}
.ends rx_lane
