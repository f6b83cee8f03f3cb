Design review
=============

The plan was reviewed before any circuit was drawn, by reading, hand calculation and small behavioural loop models. No circuit was simulated in the review. Each finding below is named by its label, and the last column names the bench or run that shows the fix holds. Where that bench is not built yet, the finding stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 26 18

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - feedback-sign
     - Any input at any corner. With BIT = 1 closing the positive side's bottom plate to VREFP, the feedback pushes eps the same way as a positive input and the loop locks with BIT stuck.
     - blocker
     - BIT = 1 connects the positive side's C1 to VREFN and the negative side's to VREFP.
     - loop bench (``sinad_db``) and loop_dc bench (``density_positive`` for a DC input of +0.25 of full scale, which must lie above 0.5); agreement rows once the model exists
   * - sndr-budget
     - Model SNDR at -6 dBFS with CP = 8 pF: 64.4 to 65.7 dB against 66 dB.
     - blocker
     - CP = 16 pF on each side, which puts the loaded pole at 1 MHz. R_E·C_I is set for the worst corner. A one-code trim of C1 and C_I is the next lever.
     - model row ``sndr`` (pending: no model yet)
   * - full-scale-spread
     - Full scale is 0.6 V·Rin·C1·fs, 0.72 V at slow and 0.49 V at fast, so a sine above about -2 dBFS of the nominal full scale overloads at fast.
     - major
     - The datasheet states the maximum stable amplitude at each corner. The capacitor trim would also hold full scale.
     - model sweep of SNDR against input level (pending: no model yet)
   * - output-pole
     - R_E with the integrator's output capacitance delays the proportional path. A lag of 0.2·Ts costs 1.3 dB and arrives at C_out = C_I/8.
     - major
     - C_out is kept at or below C_I/16, and the model takes R_E·C_out from the integrator's block simulation.
     - integrator sizing in its subcircuit; model bench and agreement rows (pending)
   * - quantizer-common-mode
     - Decision at ss, 1.08 V, -40 °C with the integrator output at 0.55 V, where neither input pair type has overdrive.
     - major
     - Integrator output common mode at VCM (0.35 V) and a PMOS-input StrongARM.
     - quantizer bench (``decision_ns``) at every corner; cmfb bench prints the output common mode
   * - switch-drive
     - Feedback switches at eps = 0.40 V at slow with body effect have 0.03 to 0.05 V of overdrive, so the transfer resistance follows eps.
     - major
     - VCM = 0.35 V, a φ2 path resistance of at most 1.0 kΩ at slow (τ ≤ Ts/20), and the VREFP switch's n-well tied to VREFP.
     - noise bench prints ``transfer_tau_ps`` for both reference paths at every corner
   * - noise-referral
     - .noise sees C1 as an open capacitor, so eps is loaded by Rin alone and the integrator's noise is referred with the wrong gain.
     - major
     - The noise bench loads each eps with a noiseless Ts/C1 to VCM, so the integrator is referred through \|2 + s·Rin·CP\|.
     - noise row
   * - sampling-term
     - The budget used 4kT·Ts/C1 for the sampling noise. Referred to the input it is 4kT·Rin²·C1·fs for each side, which left 1.5 µV of margin.
     - major
     - Budget corrected, and the integrator may add at most 20 µV.
     - noise row at 85 °C at every corner
   * - sinad-method
     - The transistor-level SINAD with sinc3 decimation by 16 gave 39.8 dB worst case against 40 dB even with ideal blocks, because the filter passes shaped noise up to 8 MHz.
     - major
     - The bitstream is low-pass filtered to the signal band (129-tap windowed sinc, 3 MHz) before a three-parameter sine fit.
     - loop bench (``sinad_db``); the measurement's own tests in ``tests/test_measure.py``
   * - agreement-start
     - Agreement at ±0.25 of full scale. A deck that starts from its operating point has eps at the input and the integrator at its rail, which alone moves the density by 0.025 to 0.030.
     - major
     - Model and deck start from the same state and count the same 200 clocks.
     - agreement rows (pending: no model yet)
   * - self-test-reset
     - Power-up with TEST high, or CLK stopped when TEST falls, with a synchronous reset and a 256-clock wait.
     - major
     - TEST low clears the logic asynchronously through a synchroniser, and the wait is 2048 clocks. TEST must be low at power-up.
     - logic bench (pending: no self-test logic yet)
   * - bit-timing
     - BIT at the slow corner settles 1.0 to 1.1 ns after CLK, later than the 1.0 ns first promised.
     - minor
     - BIT is specified valid 1.3 ns after CLK rises.
     - loop bench prints ``bit_margin_ns`` (BIT settled to φ2 rising) and ``bit_moves_under_select``
   * - test-short
     - Test mode with the source still driving 0.6 V DC. One midpoint short leaves 19 mV at the tap and moves the count by 130.
     - minor
     - Two shorts, at both taps of Rin, for at least 60 dB.
     - self-test run on the model (pending)
   * - first-decision
     - The quantizer deck's first decision starts from a balanced or already-set latch, so its delay reads near zero.
     - minor
     - The bench alternates -1 and +1 mV and measures only decisions that flip BIT from a settled opposite state.
     - quantizer bench

Faults
------

The CMFB sense fault was first planted as a patch to the integrator's schematic alone. Once the integrator was drawn, sign-off simulated its extraction, so the patched schematic no longer matched the layout and the row gave no value instead of failing. The patch (``cmfb_sense_swapped``) now draws the same swap into the layout script as well, moving nc's riser to the output-side drains and VSS to the VCM-side ones, and is rebuilt with ``make extracted``. On that copy the extraction matches its schematic, the outputs latch near VDD, and the cmfb bench reads -180 degrees at tt against 74.2 on the design (``signoff sim`` of the cmfb bench at tt on both copies). A second CMFB fault (``cmfb_sense_open``) leaves the VCM-side sense drains off the mirror in both the schematic and the layout script, is rebuilt with ``make extracted``, and is caught at every corner (phase margin -180 degrees). The layout fault (``rsc_lpf_open_wire``) opens one resistor strap in the front end's layout script and is caught by LVS in ``signoff/rsc_lpf.toml``.

The R_E fault (``r_e_shorted``) straps each R_E in the integrator's layout script with an untagged Metal2 box and takes C_I straight to the outputs in the schematic, rebuilt with ``make extracted``. With it the model reads 38.8 dB at tt, and the CMFB phase margin in the integrator's own configuration falls to 29.9 to 32.3 degrees (runs by hand on a patched copy). Its entry on the SNDR row can't count as a catch while that row fails at tt and fast without it, so it is listed in ``signoff/pending``, and a second entry on the CMFB row (``r_e_shorted_cmfb``) catches the same patch. The logic fault (``window_off_by_one``) moves the self-test window to 1921 to 2177, and the logic bench fails four of its checks.

Review of the first circuits
----------------------------

The first landed blocks were read as netlists and waveforms, with the quantizer, clock generator and loop rerun. The table gives each finding's state now, with the row that holds it. Every row named here is a row of ``signoff/modulator.toml`` and runs at tt, slow and fast unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 26 18

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - pmos-finger
     - Loop at tt with a DC input of +0.25 of full scale. The VREFP switch, one 40 µm PMOS finger, conducts a fifteenth of its current in ngspice, so the ones density read 0.670 against 0.625.
     - blocker
     - Every MOS device is drawn with fingers of 10 µm or less.
     - rows ``density_quarter_scale`` (0.605 to 0.645) on the loop_dc bench, ``phi2_settling_one`` and ``phi2_settling_zero`` (3 mV) on the loop bench; ``tests/test_fingers.py`` reads every device of the circuits
   * - quantizer-slow
     - Quantizer bench at slow, BIT falling: 1.71 ns against 0.8 ns, because the tail collapses and the outputs climb through three series PMOS at 1.08 V and -40 °C.
     - blocker
     - Wider input pair and tail, regenerative NMOS at L = 0.25 µm, minimum reset devices, and a direct NMOS pull-down into the SR latch.
     - row ``decision``; row ``bit_margin`` (at least 0.3 ns) on the loop bench
   * - noise-c1
     - Noise bench at tt. C1 read from the reference side includes the bottom plate's parasitic and reads 262 fF against 195 fF.
     - major
     - C1 is read between its plates, and the bottom plate's parasitic is printed apart (``c1_bottom_ff``).
     - row ``c1_nominal`` (within 5% of 195 fF, at tt)
   * - pending-glob
     - The pending list held one row for every specification row, so no row's state or figure could be read.
     - major
     - One row for each open item, with its best figure.
     - ``signoff/pending``
   * - clocks-unjudged
     - The clocks bench printed the gaps and the φ2 width, but no row used them, so sign-off never ran it.
     - minor
     - The gap and the narrowest φ2 become rows, and the bench prints the CLKQ delay.
     - rows ``clock_gap`` (80 ps) and ``phi2_width`` (1.5 ns)
   * - sndr-trim
     - Model SNDR at slow passives and 85 °C, untrimmed, 65.6 to 65.9 dB against 66 dB.
     - major
     - TRIM0 to TRIM2 scale C1 and C_I by (13 + TRIM)/16, and every bench runs at its corner's code.
     - rows ``rc_product`` and ``c1_trim_step``; the model's ``sndr`` row and its repeat at slow and 85 °C wait for the model (``signoff/pending``)
   * - selftest-model
     - Self-test on a model with a 10 mV integrator offset that drives eps through the whole Rin counts 2048 ± 68 and passes, while the chip counts 2048 ± 171.
     - major
     - Not built yet. In test mode the model drives eps through the last Rin section and the short.
     - listed in ``signoff/pending``; selftest bench with the model

Review of the RC trim
---------------------

The trim, the sampling instant, the finger rule and the test-mode rule were reviewed by hand and with a behavioural loop before they were built. No blocker was found.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 26 18

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - sampling-parasitic
     - Slow passives at 85 °C. The top plate's own capacitance C_T is reset in φ1 and shared with eps in φ2, which adds 4kT·Rin²·C_T·fs for each side.
     - minor
     - The noise bench measures C_T at the corner's code (``c_top_ff``, 52 to 87 fF on the drawn front end) and adds it to C1 in the sampling term and in the equivalent load of eps. The model takes it from the same bench.
     - row ``noise``; the model's parameters (``signoff/pending``)
   * - tau-budget
     - Slow transistors with rppd 10% low. The trimmed C1 reaches 0.219 pF, so 1.0 kΩ gives τ = Ts/17.8, and code 0 shrinks C_I, so a load sized to C_I/16 becomes C_I/14.3.
     - minor
     - The φ2 path, trim switches counted, stays at or below 0.89 kΩ, and the integrator's output load at or below C_I/18 of the nominal C_I.
     - rows ``phi2_resistance`` and ``integrator_load`` on the noise bench; the crossings run
   * - selftest-trim
     - Fast passives with TRIM left at 3 when TEST rises. The offset gain is 5.9, so a part with 7.5 mV counts 1896 and fails.
     - minor
     - TRIM holds the calibrated code before TEST rises.
     - datasheet and selftest bench (``signoff/pending``)
   * - finger-rule
     - The rule covered switches only, while the integrator's pair, the StrongARM inputs and the bias mirrors are PMOS too.
     - minor
     - The rule covers every MOS device.
     - ``tests/test_fingers.py``
   * - trim-resolution
     - rppd +10% and MIM +7.7% give RC products of 0.963 at code 0 and 1.037 at code 1.
     - minor
     - The bound is ±3.7%.
     - row ``rc_product`` (0.96 to 1.04)

Cases from a second review of the plan
--------------------------------------

Two further cases were found by reading the plan. Both held for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 26 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SNDR, slow passives at 85 °C
     - The locked slow corner is cold and the hot corner has fast passives, so no row sees slow passives at 85 °C, where the untrimmed budget gives about 65.9 dB against 66 dB.
     - major
     - The RC trim is in the circuits, so C1, C_I and the full scale follow the passives. The model bench repeats ``sndr_db`` at slow and 85 °C as a row of its own, which read 65.98 dB with the first integrator and 66.31 dB with the gain-boosted one (clean-clone CI run on commit 27d78dc).
     - rows ``rc_product`` and ``noise`` at slow and 85 °C, and row ``sndr_slow_hot`` (model bench at the slow corner at 85 °C)
   * - Self-test gain in the model
     - A model that sets the input to zero in test mode counts 2·Vos/0.6 V where the chip counts 5·Vos/0.6 V, so parts between 7.5 and 18.7 mV pass the model and fail the tester.
     - major
     - In test mode the model drives eps from VCM through the last Rin section and the short, with r_tap and r_short read from the front end's block simulation, and C_T from the extracted front end acts at eps as it does on the chip. A model run with 5 mV more integrator offset moves the count by 1.06 of 4096·5·Vos/(2·0.6 V) at tt (model bench).
     - row ``self_test_gain`` (model bench, every corner, 0.9 to 1.1) and row ``self_test`` (selftest bench, 16 mismatch samples)

Integrator gain boost
---------------------

The boosted cascodes keep the integrator's ports, levels and output common mode, and the plan's description of the block (a PMOS-input pair, cascoded as needed) still holds, so the plan was not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 26 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Integrator DC gain at fast
     - At ff the NMOS stack has 0.35 V for about 0.38 V of cascode, sink and degeneration drops, so the sinks sit in triode and the DC gain reads 45.0 dB against the plan's 50 dB. The model puts about 2 dB of the fast corner's SNDR there.
     - major
     - Each NMOS cascode gate is driven by its own boost amplifier, which holds the sink's drain at 0.15 to 0.18 V over the corners. The DC gain reads 52.3 dB at fast.
     - row ``integrator_dc_gain`` (cmfb bench, every corner, at least 50 dB); row ``sndr``
   * - Boost bandwidth
     - A boost that rolls off inside the loop's bandwidth leaves the output impedance outside the model's one-pole form, and the model's extraction then stops.
     - major
     - The boost reaches about 100 MHz, and a 3 pF capacitor between the two cascode gates keeps the fit within 13%.
     - model bench (the fit stops the bench above 15%)

Bitstream timing
----------------

This case was found by the loop bench at slow, not by reading the plan. The plan's ports, levels and timing are unchanged, and the reading instant lies inside the window in which the plan gives BIT as valid, so the plan was not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 26 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Late decision
     - The plan gives BIT within 0.8 ns of CLKQ for 1 mV. At slow the latch regenerates with a time constant of about 90 ps, 0.2 ns more for each decade less input, so about one decision in a thousand settles after the falling edge of CLK but before φ2. The feedback uses it, a reader on the falling edge does not, and the one unshaped error takes the loop's SINAD from 53 to 32 dB.
     - major
     - BIT is read at the rising edge of CLK that closes its cycle, where it always equals the bit fed back. The datasheet tells the user to register it there.
     - row ``conversion`` (loop bench, every corner), which reads BIT there and prints the late decisions

Margins of the built modulator
------------------------------

The built modulator was reviewed as a whole: a clean-clone CI run, the quantizer at slow with its real clock driver, the integrator's operating points and DC transfer at five corners, the model one non-ideality at a time, and the README followed as a new user would. The changes to the plan that followed (the pole at eps, C_T, the integrator's headroom and the model) were then reviewed by reading and with numpy, by a reviewer given only the requirements and the plan. The cases below are the ones that the front end, the integrator and the model answer, and the last, the load on BIT, which the datasheet answers. The quantizer's clock, the self-test edge and the clean clone are answered with the quantizer and self-test timing work.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 26 18

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - sndr-ceiling
     - Model at fast, one non-ideality at a time. The loop's floor is 68.2 dB without noise. C_T of 52 to 82 fF moved the pole at eps to 0.96, 1.18 and 1.41 MHz at slow, tt and fast, cost 0.7 dB of floor and added 14% to the noise power, and the integrator added 25.3 µV.
     - major
     - C_T is cut to 21 to 31 fF at the corners' codes and at most 35 fF at every code, and CP is trimmed with the code so that the pole stays within 1.5% of 1 MHz. The integrator's share of the noise stays at about 24 µV against its 20 µV budget, which is listed as open.
     - rows ``sndr``, ``sndr_slow_hot``, ``sndr_typical_hot``, ``c_top``, ``pole`` and ``integrator_noise``; the noise bench prints the split
   * - sndr-scatter
     - Three pooled seeds scatter by about ±0.23 dB and single seeds by 0.4 dB, so a 0.08 dB miss and two of five attempts lay inside the scatter.
     - major
     - The model bench pools 12 fixed seeds, with and without jitter, and prints the lowest and highest seed. Design options are compared on the same seeds.
     - model bench (``sndr_seed_min_db``, ``sndr_seed_max_db``)
   * - model-noise-level
     - Nothing held the model's noise level. A first reading of an in-band SNR 0.8 dB above the set density was not confirmed by a rerun.
     - minor
     - A unit test runs the model with a known input noise density and compares the in-band noise through the project's spectrum code.
     - ``tests/test_model_noise.py``
   * - integrator-headroom
     - At fast with the outputs at VCM the PMOS cascode had 6.5 mV of saturation margin and the sinks sat in triode. The gain fell from 52.3 dB at balance to 47.1 dB at ±0.15 V of differential output, and the model kept a balanced r_o up to a hard clip.
     - major
     - Not fixed. At 85 °C the kit's vdss stays at or above 0.13 V a device, so with the outputs at 0.35 V neither side of the output has room for two devices each 25 mV into saturation at the swing ends. The case stays open in ``signoff/pending``, with the attempts in ``doc/failures.md``. The model takes the corner's large-signal transfer from a DC sweep and steps its state equations.
     - rows ``integrator_saturation`` and ``integrator_gain_swing`` (cmfb bench, every corner); cmfb bench at the crossings
   * - swing-headroom
     - Each output moves ±75 mV at ±0.15 V differential, so a device with 50 mV of margin at balance is 25 mV into triode at the peak.
     - major
     - The margin is judged at both ends of the swing, at least 25 mV for every device.
     - row ``integrator_saturation``
   * - op-fallback
     - The noise, c1_codes and integrator_cmfb benches reached their operating points only through ngspice's transient fallback, so .noise and .ac ran at a point that may not have settled. The noise row then held by 0.26 µV at slow.
     - major
     - Each deck gives node sets from its known state, and the noise estimate is held at 67 µV, 3 µV inside the limit.
     - no fallback note in the sign-off run; row ``noise_margin``
   * - lock-fast-code
     - The fast corner ran at code 7 (Rin·C1·fs of 1.031) while the nearest code, which the model's calibration picks, is 6.
     - minor
     - The locked fast corner runs at code 6.
     - row ``rc_product``
   * - pole-trim
     - With CP fixed, the loaded pole spans 0.81 to 1.33 MHz over the rppd and MIM spread at the nearest code, because the code corrects Rin·C1 but not Rin·CP.
     - major
     - CP is trimmed by the same code, with its nominal set from the loaded formula.
     - row ``pole`` at every corner
   * - slow-hot-budget
     - Slow passives at 85 °C, code 0. Rin 41.7, C1 41.3, C_T 18.5 and integrator 20 µV give 64.7 µV, and a 68.2 to 68.5 dB floor then gives 66.1 to 66.3 dB.
     - major
     - C_T and the integrator together are held to about 17 µV there.
     - row ``sndr_slow_hot``; noise bench split at slow and 85 °C
   * - fast-code
     - Code 6 is nearest at fast only while the RC factor stays above 0.8205, and the first drawn front end gave 0.8244, so a redraw could cross it.
     - minor
     - The rc_product row at the locked code catches a code that is off.
     - row ``rc_product``
   * - bit-load
     - BIT routed unbuffered to the decimation filter at slow; the added wiring can slow the decision past 0.8 ns.
     - minor
     - The datasheet bounds the load on BIT; longer routes take a buffer.
     - quantizer bench (``decision_ns``) at that load
