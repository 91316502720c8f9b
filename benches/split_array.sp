jabsar split array bit weights at a held top plate
* ------------------------------------------------------------------------
* split_array.sp  bit weights of both sides in LSB, top held
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supplies and controls in the bit-cycle state
* ------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vref   vref   0 {vref}
vrst   rst    0 0
vrstb  rstb   0 {vdd}

* ------------------------------------------------------------------------
* Array, top plates held at vcm
* ------------------------------------------------------------------------
* Every bottom plate sits at its side's bit-0 level (p at vss, n at vref),
* which is where va was reset, and each is driven in turn. The current of
* the holding source is that bit's weight, whatever the top plate's own
* parasitic.
xarray vdd 0 vref rst rstb
+ top_p va_p bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
+ top_n va_n bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt jabsar_split_array
vtopp  top_p  0 {vcm}
vtopn  top_n  0 {vcm}
vbp9 bp9 0 dc 0 ac 0
vbp8 bp8 0 dc 0 ac 0
vbp7 bp7 0 dc 0 ac 0
vbp6 bp6 0 dc 0 ac 0
vbp5 bp5 0 dc 0 ac 0
vbp4 bp4 0 dc 0 ac 0
vbp3 bp3 0 dc 0 ac 0
vbp2 bp2 0 dc 0 ac 0
vbp1 bp1 0 dc 0 ac 0
vbp0 bp0 0 dc 0 ac 0
vbpt bpt 0 dc 0 ac 0
vbn9 bn9 0 dc {vref} ac 0
vbn8 bn8 0 dc {vref} ac 0
vbn7 bn7 0 dc {vref} ac 0
vbn6 bn6 0 dc {vref} ac 0
vbn5 bn5 0 dc {vref} ac 0
vbn4 bn4 0 dc {vref} ac 0
vbn3 bn3 0 dc {vref} ac 0
vbn2 bn2 0 dc {vref} ac 0
vbn1 bn1 0 dc {vref} ac 0
vbn0 bn0 0 dc {vref} ac 0
vbnt bnt 0 dc {vref} ac 0

* With its reset off, va_n floats up to vdd in the operating point on the
* leakage of the pfet's drain, which would size the bridge against a reset
* junction biased as it never is in operation. 1 Gohm to each side's bit-0
* level holds va there, some 300 times above va's reactance at 100 kHz.
rvap va_p 0      1g
rvan va_n vref   1g

.control
set num_threads=1
let frequency = 100k

* ------------------------------------------------------------------------
* Weights
* ------------------------------------------------------------------------
* One LSB is the whole main array's weight over 1024, terminating unit
* included, which is the scale that the sampled input sees. Main bit k
* should weigh 2^k LSB and the terminating unit 32, sub-array bit k 2^k LSB,
* and the step from code 31 to 32 should be 1 LSB. Each ac run opens a plot
* of its own, so weights are kept in a list. 1000 marks a figure that could
* not be measured.
let main_worst = 0
let sub_worst = 0
let failed = 0
set allplot = $curplot
foreach side p n
  set weights = ( )
  foreach k 9 8 7 6 5 4 3 2 1 0 t
    alter vb$side$k acmag = 1
    ac lin 1 100k 100k
    let weight = abs(imag(i(vtop$side)))/(2*pi*frequency)
    set weights = ( $weights "$&weight" )
    alter vb$side$k acmag = 0
  end
  setplot $allplot
  let in_lsb = vector(11)
  let j = 0
  foreach weight $weights
    let in_lsb[j] = $weight
    let j = j + 1
  end
  let lsb = (in_lsb[0] + in_lsb[1] + in_lsb[2] + in_lsb[3] + in_lsb[4] + in_lsb[10])/1024
  if lsb le 0
    let failed = 1
    let lsb = 1
  end
  let in_lsb = in_lsb/lsb
  let ideal = vector(11)
  let ideal[0] = 512
  let ideal[1] = 256
  let ideal[2] = 128
  let ideal[3] = 64
  let ideal[4] = 32
  let ideal[5] = 16
  let ideal[6] = 8
  let ideal[7] = 4
  let ideal[8] = 2
  let ideal[9] = 1
  let ideal[10] = 32
  let errors = abs(in_lsb - ideal)
  let main_errors = vector(6)
  let main_errors[0] = errors[0]
  let main_errors[1] = errors[1]
  let main_errors[2] = errors[2]
  let main_errors[3] = errors[3]
  let main_errors[4] = errors[4]
  let main_errors[5] = errors[10]
  let step_error = in_lsb[4] - in_lsb[5] - in_lsb[6] - in_lsb[7] - in_lsb[8] - in_lsb[9] - 1
  let sub_errors = vector(6)
  let sub_errors[0] = abs(step_error)
  let sub_errors[1] = errors[5]
  let sub_errors[2] = errors[6]
  let sub_errors[3] = errors[7]
  let sub_errors[4] = errors[8]
  let sub_errors[5] = errors[9]
  let main_side = vecmax(main_errors)
  let sub_side = vecmax(sub_errors)
  echo "side $side: LSB $&lsb F"
  echo "side $side: bits 9 to 0 and t in LSB $&in_lsb"
  echo "step_error_lsb_$side = $&step_error"
  echo "main_error_lsb_$side = $&main_side"
  echo "sub_error_lsb_$side = $&sub_side"
  if main_side gt main_worst
    let main_worst = main_side
  end
  if sub_side gt sub_worst
    let sub_worst = sub_side
  end
end
if failed ne 0
  let main_worst = 1000
  let sub_worst = 1000
end
echo "main_weight_error_lsb = $&main_worst"
echo "sub_weight_error_lsb = $&sub_worst"
.endc
.end
