* ngspice start-up for running the project's decks by hand (SPICE_USERINIT_DIR=tools/spiceinit);
* the sign-off command writes its own. One thread a run: runs go side by side on the cores.
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
