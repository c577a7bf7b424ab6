* write1.sp  write-one margin within the write pulse, many samples
* ==============================================================================
* write1.sp  write-one margin within the write pulse, many samples
* ==============================================================================

* Each sample is a column of its own as in benches/write1.sp: its write
* driver, WBL with the extracted wiring and 17 access drains, and one cell
* holding zero. The WWL level of every sample is searched at once, each by
* the gain of its own controlled source.
.param supply = @SUPPLY@
.param pulse  = @PULSE@
.param droop  = @DROOP@
.param cwire  = @C_WBL@
.param edge   = 0.15n
.param start  = 1n
.param lag    = 0.3n

Vdd  vdd  0 {supply}
Vddv vddv 0 {supply - droop}
Vdb  db   0 0
Ven  en   0 pwl(0 0 {start} 0 {start + edge} {supply - droop}
+              {start + lag + pulse} {supply - droop} {start + lag + pulse + edge} 0)
Vwwl wwl  0 pwl(0 0 {start + lag - edge / 2} 0 {start + lag + edge / 2} 1
+              {start + lag + pulse - edge / 2} 1 {start + lag + pulse + edge / 2} 0)

@INSTANCES@

.csparam stop = {start + lag + pulse + 3n}

.control
@SEARCH@
.endc

.end
