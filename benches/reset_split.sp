jabsar split-DAC top-plate reset on-resistance
* ------------------------------------------------------------------------
* reset_split.sp  split DAC top-plate reset R_on over the kick range
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supplies and reference pins
* ------------------------------------------------------------------------
vdd   vdd   0     {vdd}
vrefs vrefs 0     {vref}
rref  vrefs vref  10
cref  vref  0     100n
vcms  vcms  0     {vcm}
rcm   vcms  vcm   100
ccm   vcm   0     10n

* ------------------------------------------------------------------------
* DAC cell in reset, main switches open
* ------------------------------------------------------------------------
* vkick sets the top plate against vcm, so the slope of its current reads
* the p side's reset gate's conductance. The sub-array plates sit on their
* switches, and the array is left out because its capacitors carry no DC.
vrst  rst   0     {vdd}
vrstb rstb  0     0
ven   en    0     0
vbit  bit   0     0
vkick top   vcm   0
xd vdd 0 vref vcm top topn rst rstb en bit bit bit bit bit bit bit bit bit bit
+ bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 bott
+ botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnt jabsar_split_dac
rb9   bot9  0     1g
rb8   bot8  0     1g
rb7   bot7  0     1g
rb6   bot6  0     1g
rb5   bot5  0     1g
rbt   bott  0     1g
rbn9  botn9 0     1g
rbn8  botn8 0     1g
rbn7  botn7 0     1g
rbn6  botn6 0     1g
rbn5  botn5 0     1g
rbnt  botnt 0     1g

.include benches/reset.inc
.end
