* ----------------------------------------------------------------------------
* .spiceinit   ngspice start-up for every project deck
* ----------------------------------------------------------------------------
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
