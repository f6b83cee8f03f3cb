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
     - loop bench (``sinad_db``, and ``density_positive`` for a DC input of +0.25 of full scale, which must lie above 0.5); agreement rows once the model exists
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

Review of the first circuits
----------------------------

The first landed blocks were read as netlists and waveforms, with the quantizer, clock generator and loop rerun. The table gives each finding's state after the blocks were completed.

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
     - Every MOS device is drawn with fingers of 10 µm or less. The loop bench then reads 0.625.
     - loop bench (``density_positive``) at every corner; a project row and a φ2 settling figure are still to come (``signoff/pending``)
   * - quantizer-slow
     - Quantizer bench at slow, BIT falling: 1.71 ns against 0.8 ns, because the tail collapses and the outputs climb through three series PMOS at 1.08 V and -40 °C.
     - blocker
     - Wider input pair and tail, regenerative NMOS at L = 0.25 µm, minimum reset devices, and a direct NMOS pull-down into the SR latch. The bench reads 0.795 ns at slow.
     - decision row at every corner; the loop bench prints ``bit_margin_ns`` (1.10 ns at slow)
   * - noise-c1
     - Noise bench at tt. C1 read from the reference side includes the bottom plate's parasitic and reads 262 fF against 195 fF.
     - major
     - C1 is read at the eps side, between its plates (195.1 fF at tt), and the bottom plate's parasitic is printed apart (``c1_bottom_ff``).
     - noise bench
   * - pending-glob
     - The pending list held one row for every specification row, so no row's state or figure could be read.
     - major
     - One row for each open item, with its best figure.
     - ``signoff/pending``
   * - clocks-unjudged
     - The clocks bench prints the gaps and the φ2 width, but no row uses it, so sign-off never runs it.
     - minor
     - Not done yet. The gap and φ2 width become project rows.
     - listed in ``signoff/pending``
   * - sndr-trim
     - Model SNDR at slow passives and 85 °C, untrimmed, 65.6 to 65.9 dB against 66 dB.
     - major
     - Not done yet. A three-bit code scales C1 and C_I together.
     - listed in ``signoff/pending``; model row ``sndr``
   * - selftest-model
     - Self-test on a model with a 10 mV integrator offset that drives eps through the whole Rin counts 2048 ± 68 and passes, while the chip counts 2048 ± 171.
     - major
     - Not done yet. In test mode the model drives eps through the last Rin section and the short.
     - listed in ``signoff/pending``; selftest bench
