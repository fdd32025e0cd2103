# Bias start-up left on after the core moved to LVT devices

When the NMOS pair was changed to nfet_01v8_lvt to gain headroom at ss_cold, the kick sense device was still a standard nfet_01v8 of W=1 L=1. The operating-point sweep at tt and ss_cold showed kick near VDD in the running state (1.1 V to 1.7 V), so the injector stayed on and set the current in place of the resistor.

The sense device follows vbn, and at the lower LVT gate voltage it could not outpull the weak pull-up. It is now an LVT replica of xn1 (W=4 L=2), so its pull-down strength tracks the core current at every corner. With it, kick stays low in the running state. The bias testbench (benches/bias.sp, schematic) prints kick_mv = 8.5 at tt, 4.9 at ss_cold and 13.5 at ff_hot.
