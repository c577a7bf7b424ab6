* seq_cosim.sp  sequencer co-simulation alone, READY after reset
* ==============================================================================
* seq_cosim.sp  sequencer co-simulation alone, READY after reset
* ==============================================================================

.include spice/ammportfile_seq_cosim.spice

Vdd    vdd     0 {vdd}
Vclk   clk     0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Vreset reset_n 0 pwl(0 0 7n 0 7.1n {vdd})
Vsleep sleep   0 0

Xseq clk sleep reset_n ready clamp hdr_off access vdd 0 ammportfile_seq_cosim

* READY rises at the first edge after reset, and CLAMP and HDR_OFF stay low
.control
tran 10p 30n
meas tran ready_v find v(ready) at=28n
meas tran clamp_v find v(clamp) at=28n
meas tran hdr_off_v find v(hdr_off) at=28n
let supply = v(vdd)
let ready_fraction = ready_v / supply[0]
let idle_fraction = (clamp_v + hdr_off_v) / supply[0]
echo "ready_fraction = $&ready_fraction"
echo "idle_fraction = $&idle_fraction"
* CPU time and peak memory for scripts/sim_time.py. Python skips its site
* packages here, about 60 ms less in each of some 2,000 runs.
shell python3 -S $ROOT/scripts/run_usage.py
.endc

.end
