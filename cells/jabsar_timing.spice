* cells/jabsar_timing.spice
* placeholder, being designed
.subckt jabsar_timing vdd vss sample strobe s1 s1b s2 s2b rst rstb trk trkb en strobe_buf
.ends jabsar_timing
