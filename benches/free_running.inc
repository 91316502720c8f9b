* ------------------------------------------------------------------------
* free_running.inc  mode pins and bias source of free-running decks
* ------------------------------------------------------------------------

Vsingle  single   0  0
Vstart   start    0  0

* ibias from an ideal source, as bias_en stays high
Ibias    vdd      ibias 2u
Rbias    vdd      ibias 10meg
