* share_ctl.sp  timing of the bit line share control
* ==============================================================================
* share_ctl.sp  timing of the bit line share control
* ==============================================================================

* The control cells of the macro top, loaded with the 16 share switches
* (2 um each, about 60 fF with the wire) and the 16 driver enables (about
* 50 fF). Times are from wph_raw crossing half supply.
Vdd vdd 0 {vdd}
Vin wph_raw 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)

Xshdly   wph_raw 0 0 vdd vdd wph_mid sky130_fd_sc_hd__clkdlybuf4s25_1
Xshdly2  wph_mid 0 0 vdd vdd wph_late sky130_fd_sc_hd__dlymetal6s2s_1
Xlateinv wph_late 0 0 vdd vdd wph_late_b sky130_fd_sc_hd__inv_1
Xsharen  wph_raw wph_late_b 0 0 vdd vdd share_n sky130_fd_sc_hd__nand2_1
Xshare   share_n 0 0 vdd vdd SH sky130_fd_sc_hd__inv_4
Xwen     wph_raw wph_late share_n 0 0 vdd vdd WEN sky130_fd_sc_hd__and3_4
Csh  SH  0 60f
Cwen WEN 0 50f

.csparam half = {vdd / 2}

.control
tran 5p 8n
meas tran sh_rise when v(sh)=$&half rise=1
meas tran sh_fall when v(sh)=$&half fall=1
meas tran wen_rise when v(wen)=$&half rise=1
meas tran wen_fall when v(wen)=$&half fall=1
let sh_start_ns = (sh_rise - 1.025e-9) * 1e9
let sh_width_ns = (sh_fall - sh_rise) * 1e9
let wen_gap_ns = (wen_rise - sh_fall) * 1e9
let wen_start_ns = (wen_rise - 1.025e-9) * 1e9
let wen_stop_ns = (wen_fall - 6.075e-9) * 1e9
echo "sh_start_ns = $&sh_start_ns"
echo "sh_width_ns = $&sh_width_ns"
echo "wen_gap_ns = $&wen_gap_ns"
echo "wen_start_ns = $&wen_start_ns"
echo "wen_stop_ns = $&wen_stop_ns"
.endc
.end
