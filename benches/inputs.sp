* inputs.sp  setup and hold of the input pins against CLK
* ==============================================================================
* inputs.sp  setup and hold of the input pins against CLK
* ==============================================================================

* Setup is the shortest lead of a data edge on its pin over the CLK edge for
* which every flop fed by that pin holds the new value 1.8 ns after the
* edge. Hold is the shortest lag of the data edge after the CLK edge for
* which every such flop keeps the old value, its output never crossing half
* of VDDV towards the new one up to the same time. Pins are timed at half of
* VDD. Each figure is the worst of a rising and a falling data edge.
*
* Each of two slices holds a copy of the macro's clock buffers with their
* whole loads and one path per tested pin from the pin to its flops, one
* slice for rising data and one for falling data. The kit cells, the predecoders and
* the flops' wiring are those of spice/ammportfile.spice and
* spice/ammportfile_rdec.spice. Clock pins and outputs left out are lumped.

* ------------------------------------------------------------------------------
* Timing of a run
* ------------------------------------------------------------------------------

* Setup is timed at the first edge and hold at the second. Data returns to
* the old value between them.
.param edge   = 0.1n
.param first  = 1.7n
.param second = 4.2n
.param back   = 2.5n
.param settle = 1.8n
.param step   = 10p

* KLU factors the slice's matrix faster than Sparse 1.3, with the same
* setup and hold to the printed digit (run KL1).
.options klu

* Source times of the data edges, set by the search below
.param setup_we_rise = 1n  setup_waddr_rise = 1n  setup_wdata_rise = 1n  setup_raddr0_rise = 1n  setup_raddr1_rise = 1n
.param hold_we_rise  = 5n  hold_waddr_rise  = 5n  hold_wdata_rise  = 5n  hold_raddr0_rise  = 5n  hold_raddr1_rise  = 5n
.param setup_we_fall = 1n  setup_waddr_fall = 1n  setup_wdata_fall = 1n  setup_raddr0_fall = 1n  setup_raddr1_fall = 1n
.param hold_we_fall  = 5n  hold_waddr_fall  = 5n  hold_wdata_fall  = 5n  hold_raddr0_fall  = 5n  hold_raddr1_fall  = 5n

* ------------------------------------------------------------------------------
* Slice of the input stage
* ------------------------------------------------------------------------------

.subckt inputs_slice CLK_SRC WE_SRC WADDR_SRC WDATA_SRC RADDR0_SRC RADDR1_SRC VDD VDDV VSS

* Host drivers, as in benches/ammportfile_tb.spice
Xclkdrv CLK_SRC    VSS VSS VDD VDD CLK    sky130_fd_sc_hd__clkbuf_4
Xwedrv  WE_SRC     VSS VSS VDD VDD WE     sky130_fd_sc_hd__buf_2
Xwadrv  WADDR_SRC  VSS VSS VDD VDD WADDR  sky130_fd_sc_hd__buf_2
Xwddrv  WDATA_SRC  VSS VSS VDD VDD WDATA  sky130_fd_sc_hd__buf_2
Xra0drv RADDR0_SRC VSS VSS VDD VDD RADDR0 sky130_fd_sc_hd__buf_2
Xra1drv RADDR1_SRC VSS VSS VDD VDD RADDR1 sky130_fd_sc_hd__buf_2

* CLK also feeds the macro's OR gate, phase gate and timer latch (6.0 fF)
* and the harness's 17 capture flops (32.8 fF), at the kit Liberty's
* largest pin capacitances
Cclk CLK VSS 38.8f

* Clock buffers
Xwdly CLK        VSS VSS VDD VDDV wclk_early sky130_fd_sc_hd__clkbuf_1
Xwclk wclk_early VSS VSS VDD VDDV WCLK       sky130_fd_sc_hd__clkbuf_4
Xrclk CLK        VSS VSS VDD VDDV RCLK       sky130_fd_sc_hd__clkbuf_4

* Write inputs, one flop of each kind behind its delay cell
Xwedly    WE    VSS VSS VDD VDDV we_dly sky130_fd_sc_hd__clkdlybuf4s50_1
Xwaddrdly WADDR VSS VSS VDD VDDV wa_dly sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly WDATA VSS VSS VDD VDDV wd_dly sky130_fd_sc_hd__clkdlybuf4s50_1
Xwe       WCLK we_dly VSS VSS VDD VDDV we_q  sky130_fd_sc_hd__dfxtp_1
Xwaddr    WCLK wa_dly VSS VSS VDD VDDV wa    sky130_fd_sc_hd__dfxtp_1
Xwdata    WCLK wd_dly VSS VSS VDD VDDV wd db sky130_fd_sc_hd__dfxbp_1

* The other 19 clock pins on WCLK: three address flops, 15 data flops and
* the timer's toggle flop
Cwclk WCLK VSS 36.4f

* Write flop outputs, as gate area at 1.33 fF/um: the phase gate's AND3
* input (Liberty), a predecoder input (3.78 um) and a write driver input
* (3 um)
Cwe_q we_q VSS 1.6f
Cwa   wa   VSS 5.0f
Cdb   db   VSS 4.0f

* Read address, predecoded ahead of its flops. Each predecoder moves one of
* its inputs, so two of its lines move and the flops of the other two are
* their D pins.
Xraddrdly0 RADDR0 VSS VSS VDD VDDV ra_dly0 sky130_fd_sc_hd__clkdlybuf4s25_1
Xraddrdly1 RADDR1 VSS VSS VDD VDDV ra_dly1 sky130_fd_sc_hd__clkdlybuf4s25_1
Xpre0 ra_dly0 VSS     VDDV pa0 pa1 pa2 pa3 VDD VDDV VSS ammportfile_predec
Xpre1 VSS     ra_dly1 VDDV pb0 pb1 pb2 pb3 VDD VDDV VSS ammportfile_predec
Xrl0 RCLK pa0 VSS VSS VDD VDDV rl0 sky130_fd_sc_hd__dfxtp_1
Xrl1 RCLK pa1 VSS VSS VDD VDDV rl1 sky130_fd_sc_hd__dfxtp_1
Xrm0 RCLK pb0 VSS VSS VDD VDDV rm0 sky130_fd_sc_hd__dfxtp_1
Xrm2 RCLK pb2 VSS VSS VDD VDDV rm2 sky130_fd_sc_hd__dfxtp_1
Cpa2 pa2 VSS 1.81f
Cpa3 pa3 VSS 1.81f
Cpb1 pb1 VSS 1.81f
Cpb3 pb3 VSS 1.81f

* The other four clock pins on RCLK
Crclk RCLK VSS 7.7f

* Each predecoded line feeds four row drivers (1.06 um of gate each) and
* carries the decoder's 10 fF of wire
Crl0 rl0 VSS 15.6f
Crl1 rl1 VSS 15.6f
Crm0 rm0 VSS 15.6f
Crm2 rm2 VSS 15.6f

.ends inputs_slice

* ------------------------------------------------------------------------------
* Supplies, clock and data
* ------------------------------------------------------------------------------

* VDDV is taken at VDD. A droop would slow the clock buffers and the data
* path on VDDV alike.
Vdd  vdd  0 {vdd}
Vddv vddv 0 {vdd}
Vclk clk_src 0 pwl(0 0 {first} 0 {first + edge} {vdd} {first + 1.2n} {vdd} {first + 1.2n + edge} 0
+                  {second} 0 {second + edge} {vdd})

* Rising data in one slice and falling data in the other
Vwe_rise     we_rise     0 pwl(0 0 {setup_we_rise} 0 {setup_we_rise + edge} {vdd} {back} {vdd} {back + edge} 0
+                              {hold_we_rise} 0 {hold_we_rise + edge} {vdd})
Vwaddr_rise  waddr_rise  0 pwl(0 0 {setup_waddr_rise} 0 {setup_waddr_rise + edge} {vdd} {back} {vdd} {back + edge} 0
+                              {hold_waddr_rise} 0 {hold_waddr_rise + edge} {vdd})
Vwdata_rise  wdata_rise  0 pwl(0 0 {setup_wdata_rise} 0 {setup_wdata_rise + edge} {vdd} {back} {vdd} {back + edge} 0
+                              {hold_wdata_rise} 0 {hold_wdata_rise + edge} {vdd})
Vraddr0_rise raddr0_rise 0 pwl(0 0 {setup_raddr0_rise} 0 {setup_raddr0_rise + edge} {vdd} {back} {vdd} {back + edge} 0
+                              {hold_raddr0_rise} 0 {hold_raddr0_rise + edge} {vdd})
Vraddr1_rise raddr1_rise 0 pwl(0 0 {setup_raddr1_rise} 0 {setup_raddr1_rise + edge} {vdd} {back} {vdd} {back + edge} 0
+                              {hold_raddr1_rise} 0 {hold_raddr1_rise + edge} {vdd})
Xrise clk_src we_rise waddr_rise wdata_rise raddr0_rise raddr1_rise vdd vddv 0 inputs_slice

Vwe_fall     we_fall     0 pwl(0 {vdd} {setup_we_fall} {vdd} {setup_we_fall + edge} 0 {back} 0 {back + edge} {vdd}
+                              {hold_we_fall} {vdd} {hold_we_fall + edge} 0)
Vwaddr_fall  waddr_fall  0 pwl(0 {vdd} {setup_waddr_fall} {vdd} {setup_waddr_fall + edge} 0 {back} 0 {back + edge} {vdd}
+                              {hold_waddr_fall} {vdd} {hold_waddr_fall + edge} 0)
Vwdata_fall  wdata_fall  0 pwl(0 {vdd} {setup_wdata_fall} {vdd} {setup_wdata_fall + edge} 0 {back} 0 {back + edge} {vdd}
+                              {hold_wdata_fall} {vdd} {hold_wdata_fall + edge} 0)
Vraddr0_fall raddr0_fall 0 pwl(0 {vdd} {setup_raddr0_fall} {vdd} {setup_raddr0_fall + edge} 0 {back} 0 {back + edge} {vdd}
+                              {hold_raddr0_fall} {vdd} {hold_raddr0_fall + edge} 0)
Vraddr1_fall raddr1_fall 0 pwl(0 {vdd} {setup_raddr1_fall} {vdd} {setup_raddr1_fall + edge} 0 {back} 0 {back + edge} {vdd}
+                              {hold_raddr1_fall} {vdd} {hold_raddr1_fall + edge} 0)
Xfall clk_src we_fall waddr_fall wdata_fall raddr0_fall raddr1_fall vdd vddv 0 inputs_slice

.csparam supply = {vdd}
.csparam first  = {first}
.csparam second = {second}
.csparam settle = {settle}
.csparam step   = {step}

* ------------------------------------------------------------------------------
* Search of the data edges
* ------------------------------------------------------------------------------

.control
* The search state lives in the constant plot, which every tran leaves
* alone. Entries run over the tests (setup, hold), the slices (rise, fall)
* and the pins (we, waddr, wdata, raddr0, raddr1), in that order.
setplot const
let half = supply / 2
let stop = second + settle + 10e-12
let is_setup = vector(20) lt 10

* Setup searches from 1.5 ns ahead of the edge (passes) to 0.5 ns behind it
* (fails), and hold from 0.8 ns ahead (fails) to 1.2 ns behind (passes).
* Both halve a 2 ns bracket 9 times, to 3.9 ps.
let early = vector(20) * 0
let late = vector(20) * 0
let found = vector(20) * 0 + 99
let pass = vector(20) * 0
let lead = vector(20) * 0
let index = 0
repeat 20
  if is_setup[index]
    let early[index] = first - 1.5e-9
    let late[index] = first + 0.5e-9
  else
    let early[index] = second - 0.8e-9
    let late[index] = second + 1.2e-9
  end
  let index = index + 1
end

* Each observed node, in the order of the foreach below: the pin that it
* belongs to and whether it follows that pin (1) or its inverse (0)
let slot = vector(7) * 0
let slot[1] = 1
let slot[2] = 2
let slot[3] = 3
let slot[4] = 3
let slot[5] = 4
let slot[6] = 4
let sense = vector(7) * 0 + 1
let sense[2] = 0
let sense[4] = 0
let sense[6] = 0

repeat 9
  let index = 0
  foreach test setup hold
    foreach slice rise fall
      foreach pin we waddr wdata raddr0 raddr1
        let middle = (early[index] + late[index]) / 2
        alterparam {$test}_{$pin}_{$slice} = $&middle
        let index = index + 1
      end
    end
  end
  reset
  tran $&step $&stop 0 $&step

  let base = 0
  foreach test setup hold
    * The value that the timed edge must leave in the slice of rising data
    if base lt 10
      let sample = first + settle
      let rising_value = 1
    else
      let sample = second + settle
      let rising_value = 0
    end
    let expect = rising_value
    foreach slice rise fall
      let index = base
      repeat 5
        let pass[index] = 1
        let index = index + 1
      end

      * Every observed node on its right side
      let node = 0
      foreach net we_q wa db rl1 rl0 rm2 rm0
        let entry = base + slot[node]
        meas tran level find v(x{$slice}.{$net}) at=$&sample
        let right = (level gt half) eq (expect eq sense[node])
        let pass[entry] = pass[entry] * right
        let node = node + 1
      end

      * Lead of the CLK edge over the data edge, both at their pins
      if base lt 10
        meas tran t_clock when v(x{$slice}.clk)=$&half rise=1
        let entry = base
        foreach pin we waddr wdata raddr0 raddr1
          meas tran t_data when v(x{$slice}.{$pin})=$&half cross=1
          let lead[entry] = t_clock - t_data
          let entry = entry + 1
        end
      else
        meas tran t_clock when v(x{$slice}.clk)=$&half rise=2
        let entry = base
        foreach pin we waddr wdata raddr0 raddr1
          meas tran t_data when v(x{$slice}.{$pin})=$&half cross=3
          let lead[entry] = t_clock - t_data
          let entry = entry + 1
        end
      end
      let base = base + 5
      let expect = 1 - expect
    end
  end

  * Move each bracket, and keep the figure of the last pass
  let index = 0
  repeat 20
    let middle = (early[index] + late[index]) / 2
    if pass[index]
      if is_setup[index]
        let early[index] = middle
        let found[index] = lead[index] * 1e9
      else
        let late[index] = middle
        let found[index] = -lead[index] * 1e9
      end
    else
      if is_setup[index]
        let late[index] = middle
      else
        let early[index] = middle
      end
    end
    let index = index + 1
  end
  destroy all
end

* Worst of rising and falling data, and of RADDR's two predecoder inputs.
* A search that never passed prints 99.
let setup = vector(5) * 0 - 99
let hold = vector(5) * 0 - 99
let index = 0
repeat 20
  let column = index % 5
  if index lt 10
    if found[index] gt setup[column]
      let setup[column] = found[index]
    end
  else
    if found[index] gt hold[column]
      let hold[column] = found[index]
    end
  end
  let index = index + 1
end
let setup_we_ns = setup[0]
let hold_we_ns = hold[0]
let setup_waddr_ns = setup[1]
let hold_waddr_ns = hold[1]
let setup_wdata_ns = setup[2]
let hold_wdata_ns = hold[2]
let setup_raddr_ns = max(setup[3], setup[4])
let hold_raddr_ns = max(hold[3], hold[4])
echo "setup_we_ns = $&setup_we_ns"
echo "hold_we_ns = $&hold_we_ns"
echo "setup_waddr_ns = $&setup_waddr_ns"
echo "hold_waddr_ns = $&hold_waddr_ns"
echo "setup_wdata_ns = $&setup_wdata_ns"
echo "hold_wdata_ns = $&hold_wdata_ns"
echo "setup_raddr_ns = $&setup_raddr_ns"
echo "hold_raddr_ns = $&hold_raddr_ns"
* CPU time and peak memory for scripts/sim_time.py. Python skips its site
* packages here, about 60 ms less in each of some 2,000 runs.
shell python3 -S $ROOT/scripts/run_usage.py
.endc

.end
