* ------------------------------------------------------------------------
* dac_weights.inc  top-plate holds, current injection and the AC runs of
*                  both DAC weight decks
* ------------------------------------------------------------------------

* The including deck drives each bottom plate from vb<side><bit> (ac 0),
* on the nets top_p and top_n of its arrays, with the converter's load.
vholdp top_p holdp 0
rholdp holdp vcm 1m
vholdn top_n holdn 0
rholdn holdn vcm 1m

* A unit AC current into a floating top plate returns through the bottom
* plates' sources in proportion to each bit's coupling to it. Between a
* bottom plate and its top plate lie only capacitors (in the split array
* also the bridge and va's 1 Gohm hold), so by reciprocity that
* current is the bit's share of the top-plate voltage when its plate alone
* is driven: one AC run reads every share of a side. On both variants it
* read the shares of the one-plate-at-a-time runs to eleven digits.
iinjp 0 top_p dc 0 ac 0
iinjn 0 top_n dc 0 ac 0

.control
set num_threads=1
set bits = ( 9 8 7 6 5 4 3 2 1 0 t )
let frequency = 100k

* ------------------------------------------------------------------------
* Held top plates: whole array capacitance
* ------------------------------------------------------------------------
* Both sides in one run: each top plate is held, so neither side's sources
* reach the other's hold current.
foreach side p n
  foreach k $bits
    alter vb$side$k acmag = 1
  end
end
ac lin 1 100k 100k
foreach side p n
  let carray = imag(i(vhold$side))/(2*pi*frequency)
  echo "array_$side = $&carray"
end
foreach side p n
  foreach k $bits
    alter vb$side$k acmag = 0
  end
end

* ------------------------------------------------------------------------
* Floating top plates: each bit's share of the top-plate capacitance
* ------------------------------------------------------------------------
* One side at a time, because the comparator's input pair couples the two
* floating top plates.
alter rholdp = 1e15
alter rholdn = 1e15
foreach side p n
  alter iinj$side acmag = 1
  ac lin 1 100k 100k
  foreach k $bits
    let share = real(i(vb$side$k))
    echo "share_$side$k = $&share"
  end
  alter iinj$side acmag = 0
end
.endc
