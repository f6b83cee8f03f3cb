# Design failures

Each entry gives what failed, its cause and its fix.

## VREFP switch drive at the slow corner

A 10 um minimum-length PMOS between the bottom plate of C1 and VREFP measured 1.3 kohm at ss, 1.08 V, -40 C (DC operating point, switch probe deck), because its gate sees only 0.65 V against a threshold near 0.6 V. Longer devices were worse. The switch is 40 um wide with its n-well tied to VREFP (about 330 ohm), and it is driven by a local inverter inside rsc_lpf, since SELP and SELN are active high.
