* ------------------------------------------------------------------------
* pins_split.inc  controller's output buffers and comp's input load
* ------------------------------------------------------------------------

* The block's digital inputs see the edges of the kit's buf_2, the cell that
* the flow puts at the controller's outputs, and comp drives a standard-cell
* input. The cells take a supply of their own, because they belong to the
* controller and the block's vdd current must leave them out.
Vlogic   vlogic   0  {vdd}

xbuf_sample  sample  0 0 vlogic vlogic sample_pin  sky130_fd_sc_hd__buf_2
xbuf_strobe  strobe  0 0 vlogic vlogic strobe_pin  sky130_fd_sc_hd__buf_2
xbuf_bias_en bias_en 0 0 vlogic vlogic bias_en_pin sky130_fd_sc_hd__buf_2
xbuf_dp9     dp9     0 0 vlogic vlogic dp9_pin     sky130_fd_sc_hd__buf_2
xbuf_dp8     dp8     0 0 vlogic vlogic dp8_pin     sky130_fd_sc_hd__buf_2
xbuf_dp7     dp7     0 0 vlogic vlogic dp7_pin     sky130_fd_sc_hd__buf_2
xbuf_dp6     dp6     0 0 vlogic vlogic dp6_pin     sky130_fd_sc_hd__buf_2
xbuf_dp5     dp5     0 0 vlogic vlogic dp5_pin     sky130_fd_sc_hd__buf_2
xbuf_dp4     dp4     0 0 vlogic vlogic dp4_pin     sky130_fd_sc_hd__buf_2
xbuf_dp3     dp3     0 0 vlogic vlogic dp3_pin     sky130_fd_sc_hd__buf_2
xbuf_dp2     dp2     0 0 vlogic vlogic dp2_pin     sky130_fd_sc_hd__buf_2
xbuf_dp1     dp1     0 0 vlogic vlogic dp1_pin     sky130_fd_sc_hd__buf_2
xbuf_dp0     dp0     0 0 vlogic vlogic dp0_pin     sky130_fd_sc_hd__buf_2

xload_comp   comp    0 0 vlogic vlogic comp_in     sky130_fd_sc_hd__buf_2
