* readhead.sp  RBL ceiling and receiver trip, many samples
* ==============================================================================
* readhead.sp  RBL ceiling and receiver trip, many samples
* ==============================================================================

* The deck is run twice. The first run holds the columns, each a cell
* reading a one into RBL against 17 unselected cells holding zero, as in
* benches/readhead.sp. The second holds a receiver for each sample, whose
* trip is found by sweeping its input.
.param supply = @SUPPLY@

Vdd  vdd   0 {supply}
Vddv vddv  0 {supply - 0.03}
Vrwl rwl   0 {supply - 0.03}
Vin  rx_in 0 0

@INSTANCES@

.control
@MEASURE@
.endc

.end
