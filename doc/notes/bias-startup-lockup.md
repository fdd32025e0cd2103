# Bias start-up lock-up at ss_cold

The first start-up injector was an NMOS from vbp to vbn, gated by kick. The startup bench (benches/startup.sp, schematic) at ss_cold printed ibias_ratio = 0.0745 while tt and ff_hot printed 1.

During the ramp the injector turned on before the PMOS mirror could conduct and tied vbp to vbn. At ss_cold the running core needs vbp well below vbn (0.29 V against 0.62 V), and the injector, conducting in reverse, held both gates near 0.47 V. The core stayed at about 0.27 uA, too little for the replica sense device to pull kick low, so the injector never released.

The injector now pulls vbp to VSS. This turns the PMOS mirror on whatever the relation between vbp and vbn, and the startup bench prints ibias_ratio = 1 at tt, ss_cold and ff_hot.
