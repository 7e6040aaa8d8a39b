Design review
=============

The plan was reviewed before design by readers who had no part in it. They worked concrete cases
through it and recomputed its budgets, and each finding below was checked with an ideal-multiplier
waveform model before the plan was changed. No requirement was eased. The table keeps each finding,
its failing case, its severity, the fix and the test or run that covers it here.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 sign
     - With LO2_Q leading and the output ML1 + ML4, (b4 - b1)(b2 - b3) nulls at theta2 = -theta1,
       so a 3 degree LO1 error trims to 6 degrees and 25.6 dB.
     - serious
     - Both quadrature LOs lag their I phase, b1 = I1·I2, b2 = I1·Q2, b3 = Q1·I2, b4 = Q1·Q2, and the
       output b4 - b1 is ML4 plus ML1 crossed.
     - ``make trim`` and ``make trim-minus3`` (trim bench at tt with the LO1 phase error at +3 and
       -3 degrees); ``make phase-sweep`` prints the comparator's flip code beside the code of best
       325 MHz rejection.
   * - R2 timing
     - Trial and strobe on one edge: the flip-flop takes the previous decision, and a target of 18
       trims to 32 or 15 (31 dB).
     - serious
     - Two cycles a bit, strobe at the rising edge after 500 ns of settling, answer taken on the
       falling edge 250 ns later, comparator ignored during auto-zero, cal_done by cycle 32.
     - ``make test-logic``: Icarus bench of the search against comparators that answer X for 5 ns
       after each strobe, all 64 targets, both senses of the comparator, in CI.
   * - R3 offset
     - A 0.2 % full-scale multiplier offset alone is 0.28 degree against the 0.25 degree row.
     - serious
     - The comparator's auto-zero also shorts the selected multiplier's x-port behind its coupling
       capacitors, so the stored offset holds multiplier, low-pass and preamplifier.
     - Mismatch bench in CI (rows offset_phase_sigma and offset_gain_sigma), 20 fixed-seed samples at
       ss_cold with the auto-zero as built, which also prints each multiplier's raw offset in percent
       of full scale. Both rows are missed on the first chain and stand in ``signoff/pending``.
   * - R4 ripple
     - The 100 MHz beat of 330 and 430 MHz reaches the comparator: 0.35 degree and 0.05 dB at tt
       with an equal-section ladder.
     - serious
     - Multiplier output pole near 12 MHz and the 3 MHz second-order low-pass with an
       impedance-scaled second section, both poles near 4.7 MHz.
     - ``make errpath``: error-path bench with bench-made b signals at tt, strobe stepped over one
       10 ns period at zero error.
   * - R5 leak
     - A 1 mA RF mixer at +10 dB leaks 0.42 V at the first IF and uses up the IF mixers' range.
     - serious
     - First-IF pole near 300 MHz, IF mixers near -6 dB with the leak under 30 % of their range,
       IF amplifier of +9 dB after the output low-pass.
     - ``make rfblocks`` at tt prints the leak at the first IF and at b1 to b4 and the lower-pair
       steering; conversion bench at every corner.
   * - R6 leak against gm
     - Calibration sees the RF mixers through their bias current and the signal through their gm,
       leaving (1/2)(gm/I)·dVth of gain error.
     - serious
     - RF mixer at low gm/ID with degeneration; the model draws RF mixer mismatch per sample.
     - Open: the 20-sample ss_cold run of both RF mixers with if_quad is not built yet.
   * - R7 hard switching
     - Hard switching passes only 0.01 to 0.07 dB of the 0.5 dB LO1 error, so a model fed the
       source errors misses by 3.4 dB.
     - serious
     - The model takes theta and dA at the first IF from an rf_mixer run at the same corner.
     - ``make rfblocks`` prints the I/Q gain and phase error at 55 MHz on the first IF.
   * - R8 harmonics
     - The 1140 MHz leak carries three times the LO1 phase error with reversed sequence and moves
       the null by 1.09 degree with no poles.
     - serious
     - The first-IF pole keeps the third-harmonic weight under 0.02.
     - ``make rfblocks`` prints the third harmonic at the first IF; ``make phase-sweep`` compares
       the flip code with the code of best rejection.
   * - R9 port skew
     - After the phase pass the 430 MHz part of b4 + b1 holds A·sin(theta1) in quadrature, so a
       3 degree port skew leaves 0.025 dB.
     - moderate
     - Equal coupling networks and input poles on both multiplier ports.
     - ``make errpath`` moves theta1 to +5 and -5 degrees at zero gain error and prints the Delta
       null.
   * - R10 CPU
     - Searches, IRR runs, mismatch runs and faults come to 135 to 260 CPU-minutes.
     - moderate
     - One transient a mismatch sample, calcurrent over 3 us of calibration, the model-moving fault
       on a tt row, a line for each bench in the budget.
     - ``make cpu-record`` (the last step of ``make test``) prints the CPU time of each bench of the
       signoff run, and ``.ci/run`` prints that of the whole run. The README keeps the record of the
       run that landed.

The first transistor chain was read in the same way, and the findings below were checked against its
own runs. They are not fixed yet, and each stays open until the run named beside it is in place.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11 detector null
     - The search gives codes 41 and 33 and 44.2 dB at tt, where static codes 43 and 35 give 57.5 dB.
       LO1's amplitude error moves the leak's I/Q phase by -0.32 degree and the signal's by -0.05
       degree, and the IF mixers and b-node loads add 0.19 degree.
     - serious
     - Make the leak carry the signal's I/Q errors: RF mixer switches at a fixed swing, IF mixer
       lower pairs linear for the leak, matched b-node loads. No code offset in the logic.
     - Open. Trim bench at every corner (38.9 dB at ss_hot in the run that landed); phase and gain
       sweeps at tt and ss_hot printing flip code and best-IRR code are not built yet.
   * - R12 comparator gain
     - A preamplifier gain near 9 divides the StrongARM's 10.9 mV offset to 1.2 mV, 0.37 degree.
     - serious
     - Preamplifier gain of 50 or more in two stored stages, larger latch pair, smaller raw
       multiplier offset.
     - Open. The mismatch bench in CI misses both offset rows (``doc/failures.rst``).
   * - R13 RF mixer bias
     - Each RF mixer mirrors its own bias, about 6 % sigma of I against Q current.
     - serious
     - One gate-bias node for both gm devices.
     - Open, with R6.
   * - R14 copies with m
     - Devices copied with m share one mismatch draw of a single device's size.
     - serious
     - ``mult=N`` beside every ``m=N`` of a matched device, or separate instances.
     - Open.
   * - R15 trim range margin
     - Gain trim +0.806 and -0.835 dB at ss_cold, phase +5.54 and -5.39 degrees at ss_hot.
     - moderate
     - Plus and minus 1.0 dB and 6 degrees at the worst corner.
     - Open. ``trimrange`` at every corner in CI gives the same figures in the run that landed.
   * - R16 IRR window
     - The window from 400 to 600 ns catches the IF coupling settling from code 0.
     - moderate
     - Codes at the operating point, a later window, or an RF-off run subtracted.
     - Open.
   * - R17 trim CPU
     - The trim bench took 28.8 CPU-minutes a corner in the first landing.
     - moderate
     - Within 25 CPU-minutes a corner with the extracted block, IRR runs side by side.
     - Open for the extracted block. On the schematic the run that landed took 11.1 to 12.1
       CPU-minutes a corner (README, run time).
