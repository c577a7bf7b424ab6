* write1dc.sp  write-one margin of one bitcell by a DC sweep
* ==============================================================================
* write1dc.sp  write-one margin of one bitcell by a DC sweep
* ==============================================================================

* WBL sits at VDD less the 30 mV that the header may drop while active, as
* WWL would in the macro. WWL is swept to 1.5 VDD so that a cell that cannot
* be written still flips somewhere and reads a negative margin.

Vdd  vdd  0 {vdd}
Vwbl wbl  0 {vdd - 0.03}
Vwwl wwl  0 0
Vrwl rwl  0 0

Xcell wbl wwl rbl rwl vdd vddv 0 ammportfile_bitcell
Vddv vddv 0 {vdd - 0.03}
Crbl rbl  0 13f

.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}
.csparam supply = {vdd}

.control
let top = 1.5 * supply
let half = supply / 2
dc vwwl 0 $&top 1m
meas dc wwl_flip when v(xcell.q)=$&half rise=1
let margin_v = supply - 0.03 - wwl_flip
echo "dc_margin_v = $&margin_v"
* CPU time and peak memory for scripts/sim_time.py
shell python3 $ROOT/scripts/run_usage.py
.endc

.end
