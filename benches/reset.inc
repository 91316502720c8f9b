* ------------------------------------------------------------------------
* reset.inc  top-plate reset R_on from a sweep of the top plate
* ------------------------------------------------------------------------

* The including deck holds the top plate against vcm with the source vkick.

.control
set num_threads=1

* top plate swept over the kick range, 1 mV steps
dc vkick -0.6 0.6 1m
let g = deriv(-i(vkick))
let points = length(g)
let ron = 1/abs(g)

* R_on at vcm, then the worst over the range
let centre = 600
let ron_ohm = ron[centre]
let worst = vecmax(ron)
let worst_v = -1
let j = 0
while j lt points
  if ron[j] eq worst
    let worst_v = v(top)[j]
  end
  if j % 100 eq 0
    let v_top = v(top)[j]
    let r = ron[j]
    echo "top $&v_top V: R_on $&r ohm"
  end
  let j = j + 1
end

* 1e6 marks a figure that could not be measured
if points ne 1201 or vecmin(g) le 0
  let ron_ohm = 1e6
  let worst = 1e6
end
echo "reset_ron_ohm = $&ron_ohm"
echo "reset_ron_max_ohm = $&worst"
echo "reset_ron_max_at_v = $&worst_v"
.endc
