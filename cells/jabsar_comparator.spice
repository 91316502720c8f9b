* cells/jabsar_comparator.spice
* placeholder, being designed
.subckt jabsar_comparator vdd vss inp inn vcm ibias s1 s1b s2 s2b strobe comp
.ends jabsar_comparator
