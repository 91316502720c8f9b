* ------------------------------------------------------------------------
* jabsar_split_adc.spice  split-DAC converter top level, wiring only
* ------------------------------------------------------------------------
* The controller sits beside this block as logic and drives one trial bus,
* dp. The DAC cell inverts it for the n side, whose terminating unit is
* released to vref, so both top plates move in opposite directions around
* vcm. Only the main arrays sample, and the sub-arrays hold their bit-0
* levels meanwhile.

.subckt jabsar_split_adc vdd vss vref vcm vinp vinn ibias sample strobe bias_en
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 comp

* ------------------------------------------------------------------------
* Switch timing
* ------------------------------------------------------------------------
xtiming vdd vss sample bias_en strobe s1 s1b s2 s2b rst rstb trk trkb en strobe_buf ibias
+ jabsar_split_timing

* ------------------------------------------------------------------------
* Capacitor arrays, both sides
* ------------------------------------------------------------------------
xarray vdd vss vref rst rstb
+ top_p va_p botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botpt
+ top_n va_n botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnt
+ jabsar_split_array

* ------------------------------------------------------------------------
* Samplers and DAC switches
* ------------------------------------------------------------------------
xsampler_p vdd vss vinp trk trkb botp9 botp8 botp7 botp6 botp5 botpt jabsar_split_sampler
xsampler_n vdd vss vinn trk trkb botn9 botn8 botn7 botn6 botn5 botnt jabsar_split_sampler
xdac vdd vss vref vcm top_p top_n rst rstb en
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botpt
+ botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnt jabsar_split_dac

* ------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------
* comp is high when top_n is above top_p, which keeps the trial bit.
xcomparator vdd vss top_n top_p vcm ibias s1 s1b s2 s2b strobe_buf comp
+ jabsar_comparator

* top-plate runs to the comparator, estimate
Cwire_top_p top_p vss 20f
Cwire_top_n top_n vss 20f

.ends jabsar_split_adc
