* hold.sp  hold noise margin in power-down, many samples
* ==============================================================================
* hold.sp  hold noise margin in power-down, many samples
* ==============================================================================

* Each sample is one cell in power-down as in benches/hold.sp: VDDV and both
* wordlines at 0, WBL at 0 and then at VDD. Every cell's storage nodes hang
* on one pair of sweep sources through resistors that are opened between
* sweeps.
.param supply = @SUPPLY@

Vdd  vdd      0 {supply}
Vwbl wbl      0 0
Vq   force_q  0 0
Vqb  force_qb 0 0

@INSTANCES@

.control
@SWEEPS@
.endc

.end
