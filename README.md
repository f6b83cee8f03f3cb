# RSC-LPF delta-sigma modulator

A second-order, single-bit continuous-time delta-sigma modulator for a radio's baseband receive channel on IHP SG13G2. It digitises a 2 MHz band at 256 MS/s (OSR 64). Its front end is a combined RC and switched-capacitor low-pass filter (RSC-LPF): the input reaches the summing node through 20 kohm rppd resistors, and the 1-bit feedback through a 0.195 pF switched MIM capacitor, so Rin·C1 = Ts.

This is a first cut in progress. The blocks are hand-written SPICE in `spice/`, the benches are ngspice decks in `benches/`, and no figure has been signed off yet. What is not met or not built stands in `signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Use

| command | what it does |
|---|---|
| `make` | runs the loop bench at typical: the whole circuit converting a -6 dBFS sine |
| `make BENCH CORNER=slow` | runs one bench (loop, quantizer, cmfb, noise, startup) at one corner |
| `make test` | runs the measurement tests and `signoff run` on every configuration in `signoff/` |
