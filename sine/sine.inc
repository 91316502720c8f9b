* ------------------------------------------------------------------------
* sine.inc  coherent sine input for one word of the record
* ------------------------------------------------------------------------

* The including deck places the converter's input pins on ainp and ainn.
* The held sources of converter.inc stay at the common mode (vd = 0), and a
* sine source is placed in series between each 1 kOhm and its pin, so the
* source impedance is unchanged.
.param vd = 0

* ------------------------------------------------------------------------
* Record
* ------------------------------------------------------------------------
* Word n of the record is the model testbench's input at 5.6245 us + n * 5 us,
* 31/64 of the 200 kS/s rate at -0.1 dBFS. The sine is shifted so that it
* reaches that value at the fall of sample, which ends cycle 0 at 834.7 ns
* (tt).
.param frequency   = {31 / 64 * 200e3}
.param amplitude   = {vref * pow(10, -0.1 / 20)}
.param sample_fall = 834.7e-9
.param record_time = {5.6245e-6 + record_index * 5e-6}
.param phase_deg   = {360 * frequency * (record_time - sample_fall)}

Vsinp ainp vinp sin(0 {amplitude / 2}  {frequency} 0 0 {phase_deg})
Vsinn ainn vinn sin(0 {-amplitude / 2} {frequency} 0 0 {phase_deg})

* parameters carried into the data file for the post-processing
Vpar_index par_index 0 {record_index}
Vpar_time  par_time  0 {record_time * 1e6}
