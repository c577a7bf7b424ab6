* ==============================================================================
* ammportfile_loads.spice  RDATA, READY and clock-pin loads of the host
* ==============================================================================

* The load that a host's capture flops put on the macro's outputs and on
* CLK, shared by the bench harnesses with source and with flop inputs.

.subckt ammportfile_loads CLK RDATA0 RDATA1 RDATA2 RDATA3 RDATA4 RDATA5 RDATA6 RDATA7 RDATA8 RDATA9 RDATA10 RDATA11 RDATA12 RDATA13 RDATA14 RDATA15 READY VDDTB VSS

* The two timed columns drive a real capture flop. The other outputs see the
* flop's D pin as the largest capacitance that the kit's Liberty gives it
* (1.81 fF at ff_100C_1v95), which saves 15 clocked flops in every macro run.
* Each output also carries 10 fF of wire.
Xload0 CLK RDATA0 VSS VSS VDDTB VDDTB load_q0 sky130_fd_sc_hd__dfxtp_1
Xload1 CLK RDATA1 VSS VSS VDDTB VDDTB load_q1 sky130_fd_sc_hd__dfxtp_1

* The clock pins of the 15 flops left out stay on CLK, at the largest
* Liberty value (1.925 fF at ff_100C_1v95), because the slew of CLK sets
* the macro's clock-to-RWL delay. Without them, access at ss came out 88 ps
* early.
Cclkpins CLK VSS 28.9f
Cpin2   RDATA2  VSS 1.81f
Cpin3   RDATA3  VSS 1.81f
Cpin4   RDATA4  VSS 1.81f
Cpin5   RDATA5  VSS 1.81f
Cpin6   RDATA6  VSS 1.81f
Cpin7   RDATA7  VSS 1.81f
Cpin8   RDATA8  VSS 1.81f
Cpin9   RDATA9  VSS 1.81f
Cpin10  RDATA10 VSS 1.81f
Cpin11  RDATA11 VSS 1.81f
Cpin12  RDATA12 VSS 1.81f
Cpin13  RDATA13 VSS 1.81f
Cpin14  RDATA14 VSS 1.81f
Cpin15  RDATA15 VSS 1.81f
Cready  READY   VSS 1.81f
Cwire0  RDATA0  VSS 10f
Cwire1  RDATA1  VSS 10f
Cwire2  RDATA2  VSS 10f
Cwire3  RDATA3  VSS 10f
Cwire4  RDATA4  VSS 10f
Cwire5  RDATA5  VSS 10f
Cwire6  RDATA6  VSS 10f
Cwire7  RDATA7  VSS 10f
Cwire8  RDATA8  VSS 10f
Cwire9  RDATA9  VSS 10f
Cwire10 RDATA10 VSS 10f
Cwire11 RDATA11 VSS 10f
Cwire12 RDATA12 VSS 10f
Cwire13 RDATA13 VSS 10f
Cwire14 RDATA14 VSS 10f
Cwire15 RDATA15 VSS 10f

.ends ammportfile_loads
