* cells/jabsar_sampler.spice
* placeholder, being designed
.subckt jabsar_sampler vdd vss vin trk trkb bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 bott
.ends jabsar_sampler
