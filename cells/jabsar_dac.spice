* cells/jabsar_dac.spice
* placeholder, being designed
.subckt jabsar_dac vdd vss vref vcm top rst rstb en b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 bott
.ends jabsar_dac
