* cells/jabsar_latch.spice
* placeholder, being designed
.subckt jabsar_latch vdd vss inp inn strobe comp
.ends jabsar_latch
