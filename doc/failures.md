# Design failures

Each entry gives what failed, its cause and its fix.

## VREFP switch drive at the slow corner

A 10 um minimum-length PMOS between the bottom plate of C1 and VREFP measured 1.3 kohm at ss, 1.08 V, -40 C (DC operating point, switch probe deck), because its gate sees only 0.65 V against a threshold near 0.6 V. Longer devices were worse. The switch is 40 um wide with its n-well tied to VREFP (about 330 ohm), and it is driven by a local inverter inside rsc_lpf, since SELP and SELN are active high.

## Clock generator operating point at the slow corner

The clocks bench's operating point went to NaN at ss, 1.08 V, -40 C after gmin and source stepping, because the ring of static gates closed through the phi1 and phi2 interlock has no unique DC solution to start from. The bench sets `rshunt=1e12`, a 1 Tohm path from every node to ground that changes no figure.

## Phi2 too short at the slow corner

The first cut gave phi2 1.45 ns at slow, because the phi1 sense path into phi2's NOR went through two weak inverters and left a 445 ps gap. The driven PHI1 net now feeds phi2's NOR directly and the NOR and taper stages are larger, which gives gaps of 137 to 311 ps and phi2 widths of 1.58 to 1.79 ns over the corners (clocks bench).

## Quantizer decision at the slow corner

The first StrongARM read 1.71 ns at slow against 0.8 ns (quantizer bench), because its outputs climbed through three series PMOS at 1.08 V and -40 C and the decision then passed through inverters and a NAND latch with a two-high stack. The input pair and the tail are now wider, the regenerative NMOS use L = 0.25 um for their lower threshold, the reset devices are minimum width, and each latch output sets the SR latch through a direct NMOS pull-down on the falling side. The quantizer bench reads 0.795 ns at slow, 0.394 ns at tt and 0.257 ns at fast.

## Half the feedback charge from the VREFP switch

With the VREFP switch drawn as one 40 um PMOS finger, the loop bench at tt read a ones density of 0.670 for a DC input of +0.25 of full scale (ideal 0.625), and a -6 dBFS sine came out at 0.64 of full scale. ngspice's sg13_lv_pmos gives a wide single finger a fifteenth of its current, so the bottom plate never reached VREFP in phi2. The switch is now four fingers of 10 um, and every MOS device in the project has fingers of 10 um or less. The loop bench then read 0.625 and 0.469 of full scale.

## Noise bench lost its scalars between analyses

The first noise run at tt printed no input_uvrms, because the resistance and temperature measured in the operating-point plot were not visible in the noise plot where the sampling term was computed. The bench now carries them across as variables and computes the sampling term before the noise analysis.

## C1 read from the reference side

The noise bench read C1 as 262 fF at tt, because the current at the reference source also charges the bottom plate's parasitic to the substrate. It now takes the current at the eps side, which gives 195.1 fF at tt, and prints the bottom plate's parasitic (64 fF) apart.

## CMFB bench silent on a dead loop

With the CMFB sense swapped, the outputs went to the rail, the common-mode loop gain never reached unity, and the cmfb bench printed no phase margin. It now prints -180 degrees in that case, since such a loop holds no common mode.

## In-band noise at slow passives and 85 C

The noise bench reads 76.5 uVrms at the slow corner at 85 C against the specification's 70 uVrms (schematic, untrimmed front end with C1 at 214 fF). Of the 60.9 uV that .noise gives, Rin accounts for about 42 uV, so the integrator adds about 44 uV against its 20 uV budget. The RC trim lowers the sampling term at this corner, and the integrator's noise must come down as well. This is open and listed in the pending file.

## Stale loads in the block benches

The clocks bench loaded PHI1 and PHI2 with 2 um and 8 um switch gates, and the cmfb and startup benches loaded the integrator with one 4 um PMOS gate, while the front end's switches are 5 um and 16 um and the quantizer's input pair grew to 12 um. The clocks bench now carries the front end's switch sizes, which slows the phi2 edges to 141 ps at slow and shortens phi2 there to 1.55 ns (from 1.58 ns). The cmfb and startup benches now load the integrator with the quantizer itself, held in reset, and the phase margin moves by less than 0.2 degrees.

## Top-plate capacitance above its budget

The first trimmed front end read C_T, what phi2 adds at eps beyond C1, as 71.5 fF at tt at code 3 (c1_codes bench, schematic), against about 40 fF in the plan. Most of it is the phi2 switch's own channel and the junctions of the reset and trim switches. The phi2 switch is now 10 um wide instead of 16 um, since the 0.89 kohm path limit still holds with it, and C_T reads 59.4 fF on the schematic. The drawn front end reads 68.3 fF at code 3 (c1_codes bench on the extracted layout), so the noise bench adds the measured C_T to C1 in its sampling term rather than the plan's 40 fF.

## Floating trim plates below ground

With a trim group off, its top plate floated and followed the bottom plate's swing. The loop bench at tt (code 3, group 2 off) read -0.34 V on that plate, which forward-biases its switch's drain junction. Each group's plate is now held at VCM by a small NMOS switch driven by the inverted trim bit, and the loop bench reads 0.243 V at tt and 0.257 V at slow as the lowest trim plate voltage.

## Phi2 settling read through the switches' injection

The first phi2 settling figure read 5.27 mV at tt for both values of BIT (loop bench), above the 3 mV row. The plates had settled to within 0.1 mV long before. The figure was taken as phi2 fell through 90% of the supply, when the falling select lines already inject charge into the bottom plates through the switches' overlap. The plates are now read 100 ps, one clock edge, before that instant, which gives 0.05 mV at tt and 0.74 mV at slow. The charge that the switches inject as they open is common to every cycle and costs only offset.

## Phi2 too short with the drawn loads

With the drawn front end's wiring added to the clocks bench (31 fF on PHI1, 26 fF on PHI2 and 18 fF on each select line, from the extraction) phi2 read 1.486 ns at slow against the 1.5 ns row. The two stages that delay phi1's fall after CLK falls were weak on purpose to hold phi2 near 1.7 ns. They are now twice as strong, so phi2 starts earlier, and the clocks bench reads 1.564 ns at slow and 1.786 ns at fast with gaps of 378 and 162 ps.

## C1 unit with the drawn wiring

The drawn C1 unit carries about 0.4 fF between its plates from its own straps, so a 2.8 um unit read 12.6 fF and C1 201.8 fF at tt at code 3 on the extracted layout (rsc_lpf sign-off), near the 5% limit. The unit is now 2.75 um (11.8 fF in the schematic), and the extracted C1 reads 195.0 fF at tt at code 3, with steps within 1.3 fF of 12.2 fF at every corner.

## C1 trim buses coupled to the top plate

The first drawn C1 array ran the top-plate and trim-group buses in Metal5 lines 0.26 um apart, which put 22 fF between TOPP and one trim group's plate and read a 6.78 fF step error at tt (c1_codes bench on the extraction). The top plate now runs on a TopMetal1 spine below the array, the trim groups leave upwards on Metal5 lines 3 um apart, and each unit has its own Metal5 island. The step error then read 0.84 fF.

## Integrator noise, second and third attempts

The integrator added about 42 uV at slow and 85 C (noise bench, circuit noise 59.2 uV with Rin's 41.9 uV), against its 20 uV budget, and the noise row read 72.4 uVrms with the trim in. A device-by-device .noise run on a copy of the bench showed that the input pair dominated, with about 19.5 uV of flicker and 18 uV of white noise per device referred to the input, and the NMOS sinks about 5.5 and 13 uV. The first repair widened the pair to 1280 um a side, which read 73.3 uVrms, because the pair's Miller-multiplied gate-drain overlap raised the capacitance at eps and with it the gain that refers the integrator's noise to the input. Cross-coupled capacitors from each opposite drain cancel that overlap (a first wiring onto the device's own drain doubled it and read 74.2 uVrms). The sinks are degenerated by about 50 mV of rppd (about 90 mV put the cascodes into triode at ff, with 39.9 dB of DC gain). The noise row then read 70.75 uVrms at slow and 85 C. The bench's output-load copy of the integrator hung on eps and loaded it with a second input, and CP was still 15.8 pF beside the larger input (2.8 pF differential), so eps carried about 18.7 pF. With the load copy driven from VCM and CP cut to four 3.28 pF units, the noise row reads 69.6 uVrms at slow and 85 C (extracted front end, schematic integrator). The pair's gm rose from about 3.0 to 4.0 mS, so C_I and R_E were scaled by 4/3 and 3/4 to hold gm·Ts/C_I and gm·R_E.

## Integrator output load

The noise bench read 166 fF at each integrator output at tt, against C_I/18 of the nominal C_I (139 fF for 2.5 pF). After C_I was scaled to 3.33 pF the limit is 185 fF, and the repaired integrator read 188.5 fF at fast with 80 um PMOS and 100 um NMOS cascodes. The NMOS cascodes are now 80 um, which reads 172 fF at fast on the schematic and costs about 1 dB of DC gain there (45.0 dB against the plan's 50 dB, which stays open in the pending list).

## Bottom-plate reset at slow with the drawn plate

With the drawn front end, C1's bottom plate carries about 167 fF of its own (switch drains and wiring, noise bench), against 70 fF on the schematic. The 5 um reset switch then left about 7% of the previous transfer on the plate at slow, which showed as a ones density of 0.655 for +0.25 of full scale (loop bench, row 0.605 to 0.645), both with the repaired and with the earlier integrator. The bottom-plate reset switches are now 10 um, and the loop bench reads 0.625 at slow. PHI1's driver grew from 2 to 3 um to carry the larger gates, which keeps phi2 at 1.593 ns at slow (clocks bench).

## Offset bench operating point

The offset bench's first DC sweep failed to converge in one mismatch sample at tt (gmin stepping, source stepping and the transient operating point all failed), because the quantizer and the clock generator's latches sat in the same deck. The quantizer side now has its own supply, ramped from 0 V at the start of each transient, so every DC solution is taken with it off, and all 16 samples ran.

## Drawn integrator

The first DRC run of the integrator failed NBL.b (the cascode well's tap too near the generated buried layer), M1.b, Sal.b, V2.a, V2.b and Cnt.g (an rppd offset by its width and a via stack too near another). LVS then found bs shorted to VDD through overlapping wells, floating dummy strips, trim switches with no gate contact and a cut vbnc trunk. The first extraction put 19.4 fF of wiring on OUTP and 34.1 fF from EPSN to xp against 20.6 fF from EPSP to xn. The tracks and gate bars now alternate by row, which gives 20.6 and 20.9 fF, and OUTP carries 18.3 fF. Each was fixed in the layout script.

## Loop bench too slow on the extracted integrator

With the integrator simulated from Magic's extraction, the loop bench was still in its sine run after 30 minutes at every corner, and the offset bench took about 12 minutes a sample against 1 min 45 s on the schematic (sign-off run, stopped). Magic lists each of the integrator's 916 fingers as a device of its own. A first merge joined each device's fingers into one multi-finger device with summed width, junction areas and perimeters, but the kit's model evaluates such a device differently from its fingers: a junction test deck read 40.5 fF at the drain of sixteen 5 um NMOS fingers merged that way, against 55.5 fF for the sixteen fingers, and the noise bench's integrator load fell from 180.9 to 158.8 fF at fast. `make extracted` now joins only fingers that are identical in nets, size, junction areas and perimeters, as one instance with m (layout/merge_fingers.py), which reads the same figures as the fingers (cmfb bench at tt: proportional gain 3.826 both ways; integrator load 180.87 fF at fast both ways). The kit scales a device's mismatch with m·w·l, so the merged instance keeps the fingers' matching. The integrator's 916 fingers become 64 instances, and the parasitic capacitors are kept as extracted.

## Loop bench at the run time-out

The clean-clone CI run on commit 31ff738 exited with an error after 2516 s. In the same run here the loop bench, with its sine and its DC input in one deck, took 1697 to 1775 s a corner against the 30-minute limit of a run, because it ran beside seven other workers (alone it took about 20 minutes). The DC input now has its own bench (loop_dc), and the loop harness runs at reltol = 3e-4. Against 1e-4, 3e-4 gave the same bits over the first 160 clocks at tt and fast and the first 137 at slow, and the same residue and power at tt and fast. After the bits part, the two runs are two trajectories of the loop, and their figures scatter as such (slow, 800-clock sine: SINAD 53.35 dB at 1e-4 and 51.24 dB at 3e-4, with about 16 independent in-band samples behind each fit). The sine run at slow took 1005 s at 1e-4 and 710 s at 3e-4 beside four other simulations. 1e-3 moved the bits after 62 clocks and the residue from 12.6 to 15.6 mV at tt, and was not taken.

## Self-test logic through the stock flow

The first self-test logic put every register on the falling edge of CLK, and the flow's clock-inverter repair then placed one clock inverter for each of its 32 flops. A second version counted the falling-edge sample of BIT directly, which synthesis merged into the incrementer as a half-clock path with 0.147 ns of setup slack at the slow corner. The logic now samples BIT in one falling-edge flop, registers it again on the rising edge and delays the window flag to match, so every path into the adder is a whole clock. Setup slack at slow is 0.362 ns (flow bench), set by the BIT input.

## Logic bench in Icarus

Inside an automatic task, Icarus 13 evaluated `!$isunknown({...})` as false for known values, so every check of the first bench failed as unknown. The bench now tests the reduction XOR against 1'bx. A first version of the logic command bench also echoed each part's own summary, and signoff read the smallest of three printed `checks` values. It now prints one summary.

## Model parameter extraction

ngspice draws mismatch in instance order, so the quantizer deck of the model's extraction gets a different sample from the offset bench's deck with the same seed (sample 1: +9.55 mV against -6.99 mV). The integrator's offset matches (-0.0153 mV both ways). The extraction keeps its own quantizer deck, which runs in 30 s against 133 s, and the self-test bench takes both offsets from that same extraction.

## Model SNDR at tt and fast

The model bench read 66.06 dB at tt and 65.28 dB at fast (three noise seeds of 65536 clocks, pooled), against the specification's 66 dB, with slow at 66.9 dB on one seed. Without thermal noise the model read 68.3 dB at tt and 66.3 dB at fast, so the quantization noise floor, not the thermal noise, set the shortfall. Five attempts are recorded.

1. As built, with R_E·C_I at 1.58·Ts (tt) and 1.44·Ts (fast): 66.06 and 65.28 dB.
2. R_E retuned on the model at the worst corner, as the plan intends: 1.1 and 1.2 times R_E read 66.14 and 66.33 dB at tt and 65.59 and 65.37 dB at fast (pooled seeds). The gain is within the scatter of the estimate, and R_E was left as drawn.
3. The integrator's DC gain at fast, which the model ties to about 2 dB of the floor (r_o three times larger reads 68.3 dB noiseless at fast against 66.3 dB). The fast operating point shows why it is 45.0 dB: the NMOS stack has 0.35 V for the cascode's 0.165 V, the sink's 0.158 V and the 0.061 V degeneration drop, so the sinks sit in triode. Wider sinks (400 um) reached 46.4 dB at fast and 50.2 dB at tt, but their capacitance at fp, seen through the cascode, put the output load over the 185 fF row. Sink, cascode and bias sweeps on the schematic reached at most 47.4 dB at fast. A gain-boosted NMOS cascode reached 52.1 to 52.8 dB at fast on the schematic, but its boost rolls off between 0.1 and 10 MHz, the output impedance then no longer fits the model's one-pole form within 15%, and its reference leaves the sinks in triode at slow. It was not taken further.
4. Gain-boosted NMOS cascodes, drawn and extracted. Each sink's drain is held by its own amplifier (an NMOS diode level shift into a stacked common-source stage with long PMOS loads gated from VSS), at 0.15 to 0.18 V over the corners, so the cascodes stay saturated at ff. The DC gain is 52.3 dB at fast, 60.6 dB at tt and 62.6 dB at slow (cmfb bench, extracted), and the model reads 66.57 dB at tt, 67.51 dB at slow, 66.31 dB at slow passives and 85 C and 65.92 dB at fast. At fast r_o is now about 85 kohm, set by the PMOS side, and the fitted R_E falls from about 1550 to 1440 ohm because the boosted output loses more above 100 MHz. On the model, the fitted R_E put back to 1550 ohm gains about 0.5 dB at fast, and r_o three times larger about 0.6 dB. The fast estimate scatters between 65.8 and 66.4 dB for nearly identical parameter sets on its three seeds.

The clean-clone CI run on commit 91377d1 read the same figures: 66.57 dB at tt, 67.51 dB at slow, 66.31 dB at slow passives and 85 C and 65.92 dB at fast. On that run's fast parameters, by hand, the model reads 68.28 dB without thermal noise, and R_E 1.1 and 1.2 times longer reads 66.15 and 65.94 dB (three seeds pooled each), which lies within the estimate's scatter, so R_E was left as drawn. 5. R_E 1.1 times larger, drawn (rppd 0.91 um wide instead of 1 um, since a longer bar met the ground strip below it) and extracted, which puts R_E·C_I at 1.6·Ts at fast as the plan sets it. The model bench, run by hand on that extraction with `signoff sim` one corner at a time, read 65.97 dB at fast, 66.70 dB at tt, 67.31 dB at slow and 66.58 dB at slow passives and 85 C. Without thermal noise the model on the CI run's parameters with R_E scaled read 68.71 dB at fast (1.1 times), 68.63 dB at tt and 69.33 dB at slow, against 68.28, 68.13 and 68.70 dB as drawn, but 1.15 times read 67.57 dB at fast, so even the noiseless figure scatters by half a dB with the tone's bit pattern. The changes lie within that scatter, fast still misses, and R_E was left as drawn.

The SNDR row stays open at fast with this figure.

## Boost amplifiers of the integrator

The first boost amplifier (a PMOS follower fed from a mirror of the reference, with a 3 um input device) raised the noise row to 71.2 uV at fast and 72.0 uV at slow and 85 C. An NMOS diode level shift, a 30 um input device and long current sources with their gates on VSS cut the boost's share to about 0.6 uV. With one boost for each cascode gate, the cascodes' gate-drain overlap turned the output swing into cascode current above the boost's bandwidth, and the output-impedance fit missed by 30 to 41% at 3 GHz. A 3 pF capacitor between the two cascode gates brought it to 11 to 13%. A 10 pF capacitor from each gate to ground instead read C_I 20% high and was not taken. Holding fp also removed the lead that the sinks' gate-drain capacitance gave the common-mode loop, and its margin fell to 42 to 48 degrees at fast. A 1 pF capacitor from each sense pair's source to nc restored 58 to 63 degrees. A 60 um level shift held the sinks' drain at 0.21 V at slow and 85 C, which left the cascode in triode there (output load 175.6 fF on the schematic). A 30 um shift with the VSS-gated load narrowed the spread of the held voltage from 45 to 28 mV. A reference resistor 9% shorter with 64 um cascodes failed the output-impedance fit at slow, 85 C and code 0 (15.2%), and 72 um cascodes read 12.0%. DRC found a gate contact beyond the end of a 0.13 um poly bar (Cnt.g) and two PMOS devices too close (pSD.b), both mended in the layout script.

## Self-test logic in the transistor decks

The self-test logic was synthesised onto the kit's standard cells (112 cells, 1588 transistors) and placed in the transistor-level top beside the four analog blocks, with PASS as a pin. A 100-clock copy of the loop bench then took 1341 s against 105.5 s without it (12.7 times), which would put the loop bench near four hours a corner, and the gates' clock pins added 0.165 mW with TEST low. Co-simulating the logic in Icarus through ngspice's d_cosim still doubled the run. In normal operation TEST is low and the logic is held clear, so it does nothing during the conversion runs. The transistor-level top therefore stays the analog macro, the logic is judged as RTL on the model (logic bench) and through the stock flow (flow bench), and the model's top (modulator_model) carries PASS. The gate-level netlist was not kept.

## Decision input of the model's phase deck

The first sign-off run with the self-test bench (make signoff on commit 226ef38) gave no value for 6 of its 16 mismatch samples, because the phase deck of the model's extraction fed the quantizer ±10 mV while that sample's offset exceeded it, so BIT never toggled and the decision time could not be read. Centring the input on the offset from the offset deck did not help, since each deck draws its own mismatch sample. The deck now alternates ±40 mV, which clears the largest offset seen (about 15 mV), and every sample runs in the CI run on commit 4c40d0f. The shorter decision time (0.295 against 0.336 ns at tt) moved the model's SNDR at tt from 66.06 to 65.94 dB.

## Phase times between the model and its extraction

The extraction first gave phi2's fall from the clock edge that follows phi2 (0.31 ns), while the model reads every phase from the edge that opens its period and stopped with "clock phases out of order". The extraction now adds one period to phi2's fall, and its range check expects a value between one and two periods.

## Late decisions at the slow corner

The clean-clone CI run on commit 91377d1 read the loop bench's SINAD at slow as 31.74 dB against 40 dB, with 54.67 dB at tt and 54.10 dB at fast. The loop itself was sound: the integrator's outputs stayed within ±0.14 V and the ones density over each 32 clocks followed the input. The bench read BIT at the falling edge of CLK, and in one clock of 800 the quantizer resolved an input of a few microvolts 2.05 ns after the rising edge, after that falling edge (1.95 ns) but before φ2 (about 2.8 ns). The feedback used the new bit and the bench read the old one, and that one error, which the loop did not shape, was the whole loss. A hand rerun of the bench's slow deck with the integrator outputs saved gave the same bits. At slow the quantizer regenerates with a time constant of about 90 ps (0.795 ns for 1 mV, 0.995 ns for 100 uV and 1.134 ns for 30 uV on the quantizer bench's slow deck), and BIT moved later than 1.6 ns after the rising edge in 13 of 379 moves. Wider regeneration devices gave at most 75 ps, because their own capacitance grows with their gain, so the quantizer was left as it is. The bitstream is now read at the rising edge of CLK that closes each cycle, where BIT always equals the bit fed back, in the loop, loop_dc and agree benches. The datasheet tells the user to register BIT there. The bits of the same slow run read that way give 53.43 dB, and the sine bench prints late_decisions, the number of falling-edge readings that differ.

## Parallel layout runs

The fault copies of the CI run on commit 91377d1 drew their layouts at the same time, and two of them failed, because the kit's PCell library writes a preprocessed module under a fixed name in the temporary folder and deletes it after loading. Each layout run now has a temporary folder of its own under build/tmp.

## Model on Verilator

The model first compiled in Verilator and stopped with "r_in is missing", because Verilator's $sscanf returns -1 when the text ends before every conversion is filled. Five more differences between Verilator and Icarus came up while the model was made to give the same bits in both. Verilator read $realtime as whole nanoseconds inside a longer expression, so the clock edges landed at 3, 7 and 11 ns; the model and the testbench now copy $realtime into a real first. $rtoi returns 32 bits, so the jittered clock stopped after 549 periods (2^31 fs); a longint cast mends it. Verilator stopped with an internal error on that cast inside a delay expression, so the value is computed into a variable first. Icarus stopped on a string queue declared inside an automatic task, which moved to module level, read "\r" as the letter r, which dropped the leading r of names such as r_in, and allows no inout argument on a function, so the noise generator is written as tasks. The model's own seeded generator replaces $dist_normal, and both simulators now give the same bits over 3,000 clocks with noise and 10 ps of jitter (tests/test_model_simulators.py).

## Model step size

The first fixed-step scheme applied the charging through Rin before the φ2 share and took the step's mean eps as a trapezoid, which is first order in the step. Ts/64 and Ts/1024 then differed by 3.4 mV on a 45 mV rms integrator output within 100 clocks, and the SNDR at fast moved from 65.97 to 66.14 dB between Ts/64 and Ts/256. The charging is now split in two halves around the share, the share's mean over the step is exact, and the integrator's current runs as a ramp taken again at the predicted end of the step. Ts/64 then lies within 87 uV of Ts/1024 and Ts/128 within 21 uV. Over 12 seeds the SNDR at Ts/64 and Ts/128 reads 66.631 and 66.656 dB on the typical parameters, but 66.149 and 65.983 dB at fast, because the bits of the two step sizes part after a few thousand clocks and one seed scatters by 0.36 dB. Over seeds 1 to 200 at fast they read 66.023 and 66.012 dB (model helper runs on the fast parameters of the first drawn core).

## Integrator gain and current in the model

The model's gm·r_o from the integrator's DC tables disagreed with the swept small-signal gain by 19% in self-test sample 14 (1210 against 1015), because each deck of the extraction draws its own mismatch (the balance reads -0.15 mV in one deck and -0.47 mV in the other). The extraction's consistency check allows 40% in mismatch samples and keeps 15% at nominal.

## Integrator saturation at 85 C

Every integrator device was to stay at least 25 mV into saturation with each output at 0.35 ± 0.075 V. At 85 C the kit's vdss does not fall below about 0.13 V for any device, however wide, so two saturated NMOS under the output need at least 0.31 V where the low swing end leaves 0.275 V, and above the output the pair and its cascode need the pair's Vsg less 75 mV to cover two saturation voltages, 0.292 V against at least 0.317 V at fast. The cmfb bench reads the worst margin as -36.2 mV at tt (NMOS cascode), -26.0 mV at slow and -93.9 mV at fast (sinks). Four attempts on the schematic did not reach it. A narrower pair (320 um) with wider cascodes (240 um) still left the top 13 mV short and raised the integrator's noise to 33.3 uV and its load to 245 fF. Removing the NMOS cascode and its boost frees the bottom but leaves 35.2 dB of DC gain at fast. A folded cascode with its output common mode at 0.5 V met every margin (25.5 mV at fast, 27.4 mV at ss and 85 C) with 54.3 dB of gain at the swing ends, but the quantizer's decision at slow then reads 1.34 ns against 0.8 ns (0.79, 0.89 and 0.98 ns at 0.35, 0.42 and 0.45 V). A resistor level shift back to 0.35 V at the ports loaded the core with about 30 kohm and left 36.4 dB. The row stays open, and it needs a change across blocks: an NMOS-input quantizer with the integrator's output common mode near 0.5 V.

## Integrator noise at 85 C

The integrator's share of the in-band noise at 85 C reads 26.9, 29.3 and 25.3 uV at tt, slow and fast against 20 uV with the first drawn front end. The input pair alone gives 22.9, 25.7 and 20.1 uV, about 45% thermal, 40% flicker and 15% gate-induced noise. The thermal part follows gm, which the loop sets through gm·Ts/C_I, and the flicker part needs gate area, which adds input capacitance and gate-induced noise. Three sizings were simulated in the noise bench's own deck with the integrator's schematic in place. A pair 0.5 um long with wider boost devices read 26.6, 29.3 and 24.6 uV and lost gm at slow. A pair twice as wide with the reference retuned for the same gm read 25.9, 28.9 and 23.7 uV, and 24.6, 27.3 and 22.6 uV with the front end's CP lowered by the added 2.2 pF, but cost 15 degrees of the integrator's phase at 86 MHz. A pair four times as wide read 23.3, 26.2 and 21.2 uV with an input of 9.3 pF a side. Longer or shorter degeneration resistors moved the share by less than 0.4 uV between 6 and 12 um and raised it beyond. Reaching 20 uV needs 1.5 to 2 times the pair's gm with C_I and R_E scaled, which takes the modulator over its 1.2 mW at typical, so the row stays open with its best figure.

## Integrator's common-mode bench at fast

The integrator's own cmfb deck opened the common-mode loop by forcing the sinks' gate node at its operating-point value, and at fast its operating point fell back to a transient one. The loop is now opened with a 1 F capacitor behind 1 Tohm, which shorts the node in every AC run and leaves the DC solution alone, so the opened loop converges as the closed one does. The phase margin is unchanged (60.29 against 60.30 degrees at fast). The swing-end search diverged when the common-mode loop latched under a fault patch, so it now gives up beyond 20 mV at the input and reports the gain there as failing.

## Top-plate capacitance of the first drawn front end

C_T read 68, 52 and 82 fF at tt, slow and fast, against 35 fF. The φ2 switch at L = 0.2 um put about 27 fF of channel on the top plate, the 2, 4 and 8 um trim switches up to 37 fF at code 7, and the top-plate spine around the array 11 fF to the substrate. The φ2 switch is now 8 um at minimum length in two fingers with the top plate on the shared middle strip, the top reset is 3 um in two fingers, the trim switches are 0.6, 1.2 and 2.4 um with 0.3 um holders, the top plate runs on a short Metal2 bus under its switches, and each trim group has its own TopMetal1 sheet with its line just above the array. C_T reads 27.8, 20.7 and 31.3 fF at the corners' codes and 32.4 fF at most over every code. The 15 to 20 fF aim is met only at slow, because the φ2 switch (about 12 fF) is held at its width by the φ2 path at slow transistors and code 7.

## φ2 path at slow transistors and code 7

A first cut with 0.3, 0.6 and 1.2 um top-plate trim switches read 1064 ohm of φ2 path at ss with bcs passives, −40 C and code 7, against 890 ohm. The trim switches are now twice as wide, and the VREFP switch is 100 um, because the bench counts it about twice (it charges the bottom plate's own capacitance as well as C1). The path reads 847 ohm there (τ = Ts/20.8) and 685 ohm at slow.

## Noise from off CP trim switches

With 10, 5 and 2.5 um switches under the CP trim groups, an off group added 4.0 uV at ff with wcs passives, 85 C and code 0, and a holder to eps alone left 3.8 uV, because the noise is the off switch's own leakage. Switches of 4, 2 and 1 um bring it to 2.0 uV, about 0.03 uV on the total. Their series resistance at eps is at most 1.2 ohm against the 262 to 847 ohm φ2 path.

## Transient operating points of the noise and C1 code benches

Both decks reached their operating points only through ngspice's transient fallback. Each analysis started from the previous solution after an alter, the second front end's top plates float while φ2 is off, and some nodes reach the rest only through leakage. Node sets did not help. Each analysis now follows a reset with alterparam, φ1 is on while φ2 is off, and rshunt of 1 Tohm gives every node a path. No fallback note is printed at tt, slow or fast.

## Model extraction with a trimmed CP

Once CP followed the code, the model bench stopped at every corner with C_T at code 1 read as 733 fF, because the extraction read eps with φ2 off at code 0 alone and subtracted it at every code. It now reads eps with φ2 off at each code.

## Top-plate reset at slow

With the reworked front end the loop_dc bench read a ones density of 0.6482 at slow for +0.25 of full scale, against 0.605 to 0.645. The plate voltages of that run showed why. In φ1 the bottom plate's reset moves it 0.3 V within about 0.2 ns and kicks the top plate up to 0.59 V, and the 3 um minimum-length top reset, with its source at VCM and 0.1 V of drive at ss and −40 C, brought it only to 0.385 V by the end of φ1. A kick downwards clears fast, so the residue depends on the last bit. On the extracted netlist, a bottom reset twice as wide or a VREFP switch of 60 um read 0.6432, and a top reset twice as wide read 0.6332 but took C_T at fast to 34.4 fF. The top reset at L = 0.25 um, with the lower threshold of a longer channel and the same junction, reads 0.6281 and leaves C_T at 32.4 fF, because its channel is off in φ2. It was drawn at that length.

## R_E fault at slow with the trimmed loop

The clean-clone CI run on commit 60f847c failed one item: the r_e_shorted_sndr fault turned no run of the SNDR row from pass to fail, because its model runs stopped at slow. At slow the code is 0, so no C_I trim unit is on, and with R_E shorted every fixed unit sits straight on the output. The model's extraction then fits the output impedance with C_I of -94 fF and stops. A fit without a series branch (C_I of zero, the whole capacitance as c_out) was tried on a patched copy. It read the slow corner correctly, but the model then refused a C_I of zero at the code in use, and at slow and 85 C the fit put 0.21 pF behind 39.7 kohm, outside its range. It was not kept. At tt the same fault takes the model's SNDR to 39.47 dB, and r_e_shorted_cmfb catches the same patch at every corner, so the SNDR entry of the fault is listed in `signoff/pending`.

## Wide-metal spacing in the C_I array

The integrator's C_I units stood at a 13.4 um pitch, which left 0.46 um between their Metal5 plates, each 12.94 um wide. The kit's rules ask 0.6 um beside a line wider than 10 um over a run of more than 10 um (M5.f), so the layout broke it in 38 places between units that are not joined, while the kit's KLayout deck as signoff runs it reported no error. The units now stand at a 13.6 um pitch, 0.66 um apart, with the array's inner edge where it was, and the integrator is 1.2 um wider.
