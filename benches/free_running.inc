* ------------------------------------------------------------------------
* free_running.inc  clock, mode pins and bias source of free-running decks
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------
* An event-driven clock: an AND gate whose output feeds its own inverted
* input after half a period, started by clk_en, which rises half a period
* before cycle 0. A pulse source reaches the controller through a bridge
* that reads its crossing at the solver's next time point, which put one
* strobe of a conversion 0.3 ns late at a 10 ns longest step and 3 ns late
* at 40 ns; the gate's edges keep exact half periods at any step.
Vclk_en  clk_en   0  pwl(0 0 {period/2} 0 {period/2+1n} {vdd})
abridge_clk [clk_en] [clk_en_d] to_digital
aclock   [clk_en_d ~clk_d] clk_d half_period
.model half_period d_and(rise_delay={period/2} fall_delay={period/2})

Vsingle  single   0  0
Vstart   start    0  0

* ibias from an ideal source, as bias_en stays high
Ibias    vdd      ibias 2u
Rbias    vdd      ibias 10meg
