* cells/jabsar_preamp.spice
* placeholder, being designed
.subckt jabsar_preamp vdd vss inp inn outp outn vbn
.ends jabsar_preamp
