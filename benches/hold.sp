* hold.sp  hold noise margin of one bitcell in power-down
* ==============================================================================
* hold.sp  hold noise margin of one bitcell in power-down
* ==============================================================================

* Power-down: VDDV and both wordlines at 0, WBL at 0 and then at VDD. Each
* storage node is forced in turn through a resistor that is opened between
* sweeps, so both halves of the butterfly come from the one mismatch draw.

Vdd   vdd  0 {vdd}
Vwbl  wbl  0 0
Xcell wbl 0 rbl 0 vdd 0 0 ammportfile_bitcell
Crbl  rbl  0 13f

Vq    force_q  0 0
Vqb   force_qb 0 0
Rq    force_q  xcell.q  1e12
Rqb   force_qb xcell.qb 1e12

.csparam supply = {vdd}

* Each sweep steps 10 mV: over 200 samples at ss the margin moved by 35 uV
* at most against 5 mV steps, with sigma 6.25 mV, in about 72 % of the CPU
* (run HS1).

.control
* WBL low
alter rq resistance=1m
dc vq 0 $&supply 10m
let qb_of_q = v(xcell.qb)
alter rq resistance=1e12
alter rqb resistance=1m
dc vqb 0 $&supply 10m
let q_of_qb = v(xcell.q)
alter rqb resistance=1e12

* WBL high
alter vwbl dc=$&supply
alter rq resistance=1m
dc vq 0 $&supply 10m
let qb_of_q = v(xcell.qb)
alter rq resistance=1e12
alter rqb resistance=1m
dc vqb 0 $&supply 10m
let q_of_qb = v(xcell.q)

let qb_of_q_wbl0 = dc1.qb_of_q
let q_of_qb_wbl0 = dc2.q_of_qb
let qb_of_q_wbl1 = dc3.qb_of_q
let q_of_qb_wbl1 = dc4.q_of_qb
set wr_singlescale
set wr_vecnames
wrdata hold_vtc.txt qb_of_q_wbl0 q_of_qb_wbl0 qb_of_q_wbl1 q_of_qb_wbl1
* CPU time and peak memory for scripts/sim_time.py. Python skips its site
* packages here, about 60 ms less in each of some 2,000 runs.
shell python3 -S $ROOT/scripts/run_usage.py
.endc

.end
