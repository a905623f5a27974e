rxfe_rl: the rl deck run by hand; run with --dir build/sim/rxfe_rl_CORNER so the relative path holds
.include header.spice
.include cells.spice
.include ../../../benches/rl.sp
.end
