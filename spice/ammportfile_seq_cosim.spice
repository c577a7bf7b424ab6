* ----------------------------------------------------------------------------
* ammportfile_seq_cosim.spice
* Sequencer co-simulation with analog bridges
* ----------------------------------------------------------------------------

* ============================================================================
* Library path
* ============================================================================

* d_cosim opens its library relative to the working folder, never through
* sourcepath, so make writes the model card of the core, with the library's
* absolute path, into this file.
.include ../build/seq/ammportfile_seq_cosim_model.spice

* ============================================================================
* Liberty timing
* ============================================================================

* Clock-to-Q and gate delays from sky130_fd_sc_hd, read at 53 ps input slew
* and 9.35 fF load (index 4 by 4 of every table). Transitions are 20-80 %.
* The 1.5 V columns are linear interpolations in supply between the two
* libraries named. HDR_OFF takes the slower B input of and2_1.
*
*   Cell      Arc                 tt_025C   ss_n40C     ss_100C     ff_100C
*                                 1v80      1v44/1v60   1v40/1v60   1v95
*   dfrtp_1   CLK to Q rise       0.362     0.973       0.851       0.246
*   dfrtp_1   CLK to Q fall       0.392     1.053       0.959       0.265
*   dfrtp_1   Q rise transition   0.098     0.241       0.188       0.072
*   dfrtp_1   Q fall transition   0.070     0.138       0.160       0.057
*   dfstp_1   CLK to Q rise       0.539     1.846       1.419       0.327
*   dfstp_1   CLK to Q fall       0.377     0.898       0.893       0.267
*   dfstp_1   Q rise transition   0.098     0.256       0.190       0.072
*   dfstp_1   Q fall transition   0.056     0.102       0.127       0.047
*   and2_1    B to X rise         0.162     0.397       0.349       0.112
*   and2_1    B to X fall         0.184     0.499       0.438       0.124
*   and2_1    X rise transition   0.106     0.291       0.206       0.075
*   and2_1    X fall transition   0.064     0.126       0.146       0.053
*
* The set follows the deck's vdd parameter and temperature:
*
*   vdd (V)     Temperature   Set
*   above 1.875 any           ff_100C_1v95
*   1.65-1.875  any           tt_025C_1v80
*   below 1.65  up to 30 C    ss_n40C, interpolated
*   below 1.65  above 30 C    ss_100C, interpolated

* ============================================================================
* Subcircuit
* ============================================================================

.subckt ammportfile_seq_cosim CLK_SEQ SLEEP RESET_N READY CLAMP HDR_OFF ACCESS VDD VSS

* Corner pick
* temper is unknown to .param, so the pick is a function that only .model
* lines call. Those expressions are evaluated again at every temperature.
.func pick(tt, cold, hot, ff) {vdd > 1.875 ? ff : vdd > 1.65 ? tt : temper > 30 ? hot : cold}

* Digital lag after the bridge and d_cosim steps of 1 ps and 10 ps, with the
* 50 % point of the output ramp taken off
.func lag(delay, slew) {delay - 11p - slew / 1.2}
.func ramp(slew) {slew / 0.6}

* Input loads
* Three flop clocks, three reset pins and four gate inputs on SLEEP
cclk   CLK_SEQ  VSS  5.4f
creset RESET_N  VSS  10.6f
csleep SLEEP    VSS  6.5f

* Inputs relative to the supply
bclk   clk_frac   0  v = (v(CLK_SEQ) - v(VSS)) / max(v(VDD) - v(VSS), 0.1)
breset reset_frac 0  v = (v(RESET_N) - v(VSS)) / max(v(VDD) - v(VSS), 0.1)
bsleep sleep_frac 0  v = (v(SLEEP)   - v(VSS)) / max(v(VDD) - v(VSS), 0.1)

ain [clk_frac reset_frac sleep_frac] [clk_d reset_d sleep_d] seq_adc
.model seq_adc adc_bridge
+ in_low     = 0.5
+ in_high    = 0.5
+ rise_delay = 1p
+ fall_delay = 1p

* Sequencer
acore [clk_d reset_d sleep_d] [ready_q clamp_n_q hdr_off_q access_q] seq_core

* Output delays
* CLAMP leaves the core inverted, so its delay stage is an inverter
aready ready_q   ready_d   seq_ready_delay
aclamp clamp_n_q clamp_d   seq_clamp_delay
ahdr   hdr_off_q hdr_off_d seq_hdr_delay
aaccess access_q access_d seq_ready_delay

.model seq_ready_delay d_buffer
+ rise_delay = {lag(pick(0.362n, 0.973n, 0.851n, 0.246n), pick(0.098n, 0.241n, 0.188n, 0.072n))}
+ fall_delay = {lag(pick(0.392n, 1.053n, 0.959n, 0.265n), pick(0.070n, 0.138n, 0.160n, 0.057n))}
+ input_load = 1e-15

.model seq_clamp_delay d_inverter
+ rise_delay = {lag(pick(0.539n, 1.846n, 1.419n, 0.327n), pick(0.098n, 0.256n, 0.190n, 0.072n))}
+ fall_delay = {lag(pick(0.377n, 0.898n, 0.893n, 0.267n), pick(0.056n, 0.102n, 0.127n, 0.047n))}
+ input_load = 1e-15

* HDR_OFF rises only behind the asleep flop and falls straight from SLEEP
.model seq_hdr_delay d_buffer
+ rise_delay = {lag(pick(0.524n, 1.370n, 1.200n, 0.358n), pick(0.106n, 0.291n, 0.206n, 0.075n))}
+ fall_delay = {lag(pick(0.184n, 0.499n, 0.438n, 0.124n), pick(0.064n, 0.126n, 0.146n, 0.053n))}
+ input_load = 1e-15

* Output drivers
adready [ready_d]   [ready_frac]   seq_ready_dac
adclamp [clamp_d]   [clamp_frac]   seq_clamp_dac
adhdr   [hdr_off_d] [hdr_off_frac] seq_hdr_dac
adaccess [access_d] [access_frac] seq_ready_dac

.model seq_ready_dac dac_bridge
+ out_low    = 0
+ out_high   = 1
+ out_undef  = 0.5
+ input_load = 1e-15
+ t_rise     = {ramp(pick(0.098n, 0.241n, 0.188n, 0.072n))}
+ t_fall     = {ramp(pick(0.070n, 0.138n, 0.160n, 0.057n))}

.model seq_clamp_dac dac_bridge
+ out_low    = 0
+ out_high   = 1
+ out_undef  = 0.5
+ input_load = 1e-15
+ t_rise     = {ramp(pick(0.098n, 0.256n, 0.190n, 0.072n))}
+ t_fall     = {ramp(pick(0.056n, 0.102n, 0.127n, 0.047n))}

.model seq_hdr_dac dac_bridge
+ out_low    = 0
+ out_high   = 1
+ out_undef  = 0.5
+ input_load = 1e-15
+ t_rise     = {ramp(pick(0.106n, 0.291n, 0.206n, 0.075n))}
+ t_fall     = {ramp(pick(0.064n, 0.126n, 0.146n, 0.053n))}

* Outputs swing between the supply rails
bready READY   0  v = v(VSS) + v(ready_frac)   * (v(VDD) - v(VSS))
bclamp CLAMP   0  v = v(VSS) + v(clamp_frac)   * (v(VDD) - v(VSS))
bhdr   HDR_OFF 0  v = v(VSS) + v(hdr_off_frac) * (v(VDD) - v(VSS))
baccess ACCESS 0 v = v(VSS) + v(access_frac) * (v(VDD) - v(VSS))

.ends ammportfile_seq_cosim
