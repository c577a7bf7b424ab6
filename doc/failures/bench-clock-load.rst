Lighter harness sped up the macro's clock
=========================================

The bench harness once loaded every RDATA and READY with a clocked
sky130_fd_sc_hd__dfxtp_1. When 15 of those 17 flops were replaced by the
Liberty capacitance of their D pins to save simulation time, access at ss
and -40 °C fell from 4.539 ns to 4.451 ns, and the whole change sat in the
clock-to-RWL stage. Wake to ready at tt also fell by 0.04 ns to 0.07 ns.

Cause
-----

The capture flops are clocked from the same bench clock buffer that drives
the macro's CLK pin. By the kit's typical Liberty their 15 clock pins come
to 27 fF, against about 6 fF for the macro's own clock inputs (two
clkbuf_4 and one or2_1), so without them the edge at the macro's pin
became much faster, and every delay measured from CLK came out early.

Fix
---

The clock pins of the 15 flops left out stay on CLK as one capacitor of
15 times the largest Liberty value of a dfxtp_1 clock pin.
