* readtime.sp  RWL-to-RDATA read time under mismatch, many samples
* ==============================================================================
* readtime.sp  RWL-to-RDATA read time under mismatch, many samples
* ==============================================================================

* Each sample is an RWL with its two row drivers and two columns, one reading a
* one and one a zero, each against 17 unselected access devices holding the
* other value, the extracted RBL wiring, a receiver and the RDATA load.
.param supply = @SUPPLY@
.param droop  = @DROOP@
.param c_rwl  = @C_RWL@
.param c_rbl0 = @C_RBL0@
.param c_rbl1 = @C_RBL1@
.param edge   = @EDGE@

* VDDV at the droop limit for the whole read, as beside a write
Vdd  vdd    0 {supply}
Vddv vddv   0 {supply - droop}

* One predecoded line through a kit buffer into every row driver
Vpa  pa_src 0 pwl(0 0 {edge} 0 {edge + 0.1n} {supply - droop})
Xpa  pa_src 0 0 vddv vddv pa sky130_fd_sc_hd__buf_8

@INSTANCES@

.control
save @SAVE@
tran 10p @STOP@ 0 100p
set wr_singlescale
set wr_vecnames
wrdata readtime.txt @SAVE@
.endc

.end
