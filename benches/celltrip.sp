* celltrip.sp  Q level at which a stored zero flips
* ==============================================================================
* celltrip.sp  Q level at which a stored zero flips
* ==============================================================================

* Q is forced through a small resistor and swept up. The trip is where QB
* falls through Q, which is the switching point of the latch's Q-side
* inverter with the access device off.

Vdd   vdd  0 {vdd}
Xcell 0 0 rbl 0 vdd vdd 0 ammportfile_bitcell
Crbl  rbl  0 13f

Vq    force_q 0 0
Rq    force_q xcell.q 1m

.csparam supply = {vdd}

.control
dc vq 0 $&supply 1m
meas dc trip_v when v(xcell.qb)=v(xcell.q) fall=1
* CPU time and peak memory for scripts/sim_time.py. Python skips its site
* packages here, about 60 ms less in each of some 2,000 runs.
shell python3 -S $ROOT/scripts/run_usage.py
.endc

.end
