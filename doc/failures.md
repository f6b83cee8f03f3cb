# Design failures

Each entry gives what failed, its cause and its fix.

## VREFP switch drive at the slow corner

A 10 um minimum-length PMOS between the bottom plate of C1 and VREFP measured 1.3 kohm at ss, 1.08 V, -40 C (DC operating point, switch probe deck), because its gate sees only 0.65 V against a threshold near 0.6 V. Longer devices were worse. The switch is 40 um wide with its n-well tied to VREFP (about 330 ohm), and it is driven by a local inverter inside rsc_lpf, since SELP and SELN are active high.

## Clock generator operating point at the slow corner

The clocks bench's operating point went to NaN at ss, 1.08 V, -40 C after gmin and source stepping, because the ring of static gates closed through the phi1 and phi2 interlock has no unique DC solution to start from. The bench sets `rshunt=1e12`, a 1 Tohm path from every node to ground that changes no figure.

## Phi2 too short at the slow corner

The first cut gave phi2 1.45 ns at slow, because the phi1 sense path into phi2's NOR went through two weak inverters and left a 445 ps gap. The driven PHI1 net now feeds phi2's NOR directly and the NOR and taper stages are larger, which gives gaps of 137 to 311 ps and phi2 widths of 1.58 to 1.79 ns over the corners (clocks bench).
