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
     - ``make trim`` (trim bench at tt with the LO1 phase error at +3 degrees) and
       ``make trim-minus3`` (at ss_hot with -3 degrees); ``make trim-sweep`` prints the comparator's
       flip code beside the code of best 325 MHz rejection for both trims. With ML1 to ML4
       extracted, the search at ss_hot gave phase code 42 at +3 degrees (CI, commit 13a1916) and 20
       at -3 degrees (``make trim-minus3``), either side of mid-scale by the same 10 to 11 codes.
       At -3 degrees the IRR was 42.4 dB (43.97 over the next window), against 48.4 at +3 degrees.
   * - R2 timing
     - Trial and strobe on one edge: the flip-flop takes the previous decision, and a target of 18
       trims to 32 or 15 (31 dB).
     - serious
     - Each bit is tried at one clock edge, strobed 500 ns later and decided on the opposite edge
       250 ns after the strobe, where the next bit is tried, so a bit takes 1.5 cycles and the strobes
       fall on rising and falling edges in turn. The comparator is ignored during auto-zero.
       cal_done rises at the start of calibration cycle 24 (12.0 to 12.5 us after cal_en), against the
       cycle 26 that the plan allows. The first chain took two cycles a bit and 32 cycles.
     - The ``logic`` bench of ``signoff/weaver.toml`` (``python3 -m weaver.logic``, rows
       ``logic_bench`` and ``logic_reset``, and ``make test-logic`` while working): Icarus bench of
       the search against comparators that answer X for 5 ns
       after each strobe and during auto-zero, all 64 targets in both senses of the comparator, in
       CI. It also checks that every strobe comes 500 ns or more after the last change of a code,
       sel or auto-zero, that no code changes during a strobe or less than 250 ns after it, six
       strobes a trim and the gain code at 32 during the phase bits. Each strobe, auto-zero edge,
       sel and cal_done must change at its own edge of the schedule, with cal_done at E24 (R29). Wrong
       schedules applied to a copy of the RTL by hand (250 ns of settling, the answer taken on the
       strobe's own edge, a seventh strobe, a late cal_done) each gave 128 or more failures. The
       answer taken on the strobe's own edge is planted in CI as the fault
       ``answer_on_strobe_edge``; applied to a copy by hand, it gave 1516 failures.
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
     - ``make review-r6``: 0.321 % sigma of the leak's I/Q ratio against the signal's over 20
       samples at ss_cold, against the plan's 0.3 % (see R13). The model does not draw RF mixer
       mismatch yet.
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
     - ``make rfblocks`` prints the third harmonic at the first IF; ``make trim-sweep`` compares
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
     - One transient a mismatch sample, calcurrent over two bits of the phase search, the model-moving fault
       on a tt row, a line for each bench in the budget.
     - ``make cpu-record`` (the last step of ``make test``) prints the CPU time of each bench of the
       signoff run, and ``.ci/run`` prints that of the whole run. The README keeps the record of the
       run that landed.

The first transistor chain was read in the same way, and the findings below were checked against its
own runs. Each names the run that covers it now, and what is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11 detector null
     - The search gave codes 41 and 33 and 44.2 dB at tt, where static codes 43 and 35 gave 57.5 dB.
       LO1's amplitude error moved the leak's I/Q phase by -0.32 degree and the signal's by -0.05
       degree, and the IF mixers and b-node loads took another 0.19 degree.
     - serious
     - A two-stage limiter drives the RF mixer switches at a fixed swing. The IF mixers have linear
       tails and a halved LO2 drive, b2 and b3 are summed alike, and neutralizing ports cancel the
       multiplier ports' coupling between partner pins. No code offset in the logic.
     - ``make rfblocks`` prints the leak's and the signal's I/Q errors at the first IF and the ideal
       products of the b nodes. The schematic gives 3.007 and 2.990 degrees at the first IF and an
       ideal reading of 3.004 degrees at tt, 3.008, 2.977 and 3.002 at ss_hot, and gain readings
       within 0.003 dB of the signal's. ``make trim-sweep`` prints the flip code beside the best-IRR
       code for both trims at tt and ss_hot. The flip is taken from each code's detector reading less
       its reading with that multiplier's x-port shorted, which is what the auto-zeroed comparator
       decides on. IRR is run at the flip and one code either side, and one code further out while
       the best lies at an edge, up to three more. A sweep at tt made at 0.1 ns steps on an earlier
       extraction, from commit 8eb6a03, which is not in the history, flipped the phase trim at 41,
       where the zeroed theta reading went from -0.242 mV at 40 to +0.157 mV (a detector null at
       40.6). The search's own readings put it at 39.8 instead (R27). The best code is 40: 46.6,
       52.6, 51.3 and 45.6 dB at codes 39 to 42, each within 0.04 dB over the next window. The gain
       trim, with its detectors at phase code 41, flips at 33 (+0.296 and -0.054 mV at 32 and 33).
       At phase code 40 it gave 52.6 dB at gain code 32 and 45.3 dB at 33, and the run stopped
       before the codes below 32 that would bracket the best. The gain comparison at tt and both comparisons at ss_hot stay open. An earlier
       ss_hot run, without the shorted reading and at 0.1 ns steps, flipped at 44 with the rejection
       still rising below code 40. The detector sweeps took 55 and 74 CPU-minutes at tt, and each
       IRR code about 19. The trim bench in CI (commit
       13a1916, extracted ML1 to ML4) gave 47.2 dB at tt, 50.1 at ss_cold, 48.4 at ss_hot and 70.2
       at ff_hot. With the search at 50 ps steps (R25), the clean-clone CI run of commit
       1d5b7c2 found phase codes 39, 39, 41 and 40 at tt, ss_cold, ss_hot and ff_hot, one below the
       last landing's, and tt gave 46.6 dB where codes 40 and 32 gave 52.6 dB. The 0.1 ns steps had
       moved the theta detector by about half a code towards the image null, so the search now shows
       the detector null one code from the image null at tt. The clean-clone CI run of commit
       d77ff7d, on the same circuits and search deck on this host, found 39 and 32 at tt and
       ss_cold and 41 and 33 at ss_hot as before, but 41 and 34 at ff_hot against 40 and 33, with
       49.42 against 49.48 dB, and that of fab6834 the same codes as d77ff7d. Magic writes the
       extracted capacitors in a different order in each extraction, and ngspice's time points
       follow that order (a hand run of one deck gave identical output twice with one netlist and
       other time points with the other), so IRR moved by 0.03 to 0.08 dB between the two runs with
       the same codes. ``weaver.fingers`` now writes the netlist in a fixed order, and the
       clean-clone CI run of commit 8d2eb5a found 39 and 32 at tt and ss_cold, 41 and 33 at ss_hot
       and 40 and 33 at ff_hot, with 46.53, 45.17, 44.99 and 49.49 dB, the same figures as a hand
       run of the trim bench on commit ffa4cdd. Open, in ``signoff/pending``.
   * - R12 comparator gain
     - A preamplifier gain near 9 divided the StrongARM's 10.9 mV offset to 1.2 mV, 0.37 degree.
     - serious
     - Two resistor-loaded preamplifier stages, each with output offset storage, an NMOS StrongARM
       with an 8/0.5 input pair, multiplier quads of 8/0.15 and 1.41 um wide loads.
     - The mismatch bench in CI: 0.121 degree and 0.0135 dB sigma over 20 samples at ss_cold
       (``signoff sim`` of the mismatch bench at the current steps), with raw multiplier offsets of
       30 % and 27 % of full scale. The preamplifier gain is 53 at tt and 65 at ss_cold but about 40
       at ss_hot and ff_hot (a block run of the comparator), short of the 50 asked for.
   * - R13 RF mixer bias
     - Each RF mixer mirrored its own bias, about 6 % sigma of I against Q current.
     - serious
     - One diode and one bias path for both gm devices, with a gate resistor each.
     - ``make review-r6``, 20 samples at ss_cold with ML1 to ML4 extracted: 0.321 % sigma of the
       leak's I/Q ratio against the signal's and 0.173 degree of their phase, against the plan's
       0.3 %, so it stays open in ``signoff/pending``. The same run gives ML2 and ML3 against ML1 and
       ML4 (alpha_c) with 0.030 dB and 0.029 degree of sigma.
   * - R14 copies with m
     - Devices copied with m shared one mismatch draw of a single device's size.
     - serious
     - ``mult=N`` beside every ``m=N`` in ``trim_dac`` and ``bias``. In the extracted IF mixers
       each transistor's fingers are merged with ``m=N mult=N`` (one draw of N fingers' area),
       and each resistor unit keeps its own draw.
     - Mismatch runs of the DAC steps for the model are not built yet.
   * - R15 trim range margin
     - Gain trim +0.806 and -0.835 dB at ss_cold, phase +5.54 and -5.39 degrees at ss_hot.
     - moderate
     - The DAC's fixed part is 150 units instead of 194, so the span is 17 % of the mid-scale current.
     - ``trimrange`` at every corner in CI (README).
   * - R16 IRR window
     - The window from 400 to 600 ns caught the IF coupling settling from code 0.
     - moderate
     - The IRR runs take the static codes at the operating point, and the slow drift of the output's
       DC levels is fitted to its mean over each IF period and taken away before the tone is read
       (until commit ffa4cdd an RF-off run of the same codes was subtracted). The image runs take
       steps of at most 20 ps, because longer steps read the image 5 dB high (reltol 1e-4 made the
       windows agree but not the answer).
     - The trim bench prints IRR over 800 to 1000 ns and, as its check, 600 to 800 ns (400 to 600
       ns and runs that stopped at 800 ns from commit 1d5b7c2 to ab98b2f). At codes 40 and 32 at tt
       (extracted, one image run at 20 ps and one at 10 ps, run by hand on commit c04608a) the image
       read 9.16e-5 and 9.12e-5 V over the two windows, 9.15e-5 and 9.13e-5 V at 10 ps, against a
       wanted output of 3.844e-2 V: 52.5 dB in both windows. The figures of each corner are in the
       README from the CI run.
   * - R17 trim CPU
     - The trim bench took 28.8 CPU-minutes a corner in the first landing.
     - moderate
     - IRR runs side by side once the search is done. Six attempts at the CPU time so far. First,
       output capacitors on the LO1 limiter: 22 % fewer time points, but 0.04 degree more leak
       against signal, not kept. Second, each extracted transistor's fingers merged into one
       instance (172 devices of ML1 to ML4 down to 56): the block's own bench fell from 62 to 19
       CPU-seconds, and the whole chain's gain was not measured apart from the machine's load. Third, the trimmed image and RF-off runs at
       20 ps steps (2.5 times a default run, where reltol 1e-4 took 3.5 times and read the image
       5 dB high), and no RF-off run for the untrimmed codes. Fourth, one bit every 1.5 cycles,
       which cuts the search from 17 to 12.65 us (R26), while the 50 ps steps that R25 asks for cost
       the same as 0.1 ns at tt and 13 % more at ss_hot.
       Fifth, IRR runs that stop at 800 ns in place of 1 us (R22), a fifth less CPU for each.
       Sixth, IRR runs without the RF-off partner, its drift fitted in place (R22), back to 1 us: two
       runs a trimmed case in place of three.
     - Open, in ``signoff/pending``. In the clean-clone CI run of commit 8d2eb5a the searches took
       49 to 52 CPU-minutes and the trim benches 69 to 81, on a host where the search costs 234 to
       247 CPU-seconds a simulated microsecond (57 to 59 and 83 to 98 in the run of fab6834, at
       270 to 279). At the 85 of the faster host the same search is about 18 CPU-minutes. The
       clean-clone CI run of commit dcf7a12, on a host at 313 to 330, took 66 to 70 and 90 to 99.


The chain with ML1 to ML4 extracted was read in the same way, on its circuits, its benches and where
the search spends its time. Each finding below names the run that covers it now, or says that it is
open and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18 gain error
     - The LO1 limiter removes the 0.5 dB LO1 amplitude error, so the whole-chain trim never meets a
       gain error and returns gain code 32 or 33 at every corner.
     - moderate
     - A trim case whose gain error reaches the IF, such as LO2 Q 0.4 dB low and 1.5 degrees early.
     - Open, in ``signoff/pending`` (``review_r18``). No such case has been run yet.
   * - R19 ss_cold margin
     - ss_cold trims to 44.8 dB with no mismatch, and the measured random terms leave a yield of 93
       to 96 % before comparator noise.
     - serious
     - Trimmed IRR of 50 dB at every corner with no mismatch, and one RF series switch for both
       paths.
     - Open, in ``signoff/pending`` (``review_r19``). A ``.noise`` estimate of the error path, which no
       deck of the project runs, shows its noise alone leaving more than 5 % of dies below 40 dB at
       1.62 V slow (``model_yield`` in ``signoff/pending``).
   * - R20 layout frequency
     - The layout row judges ML1 to ML4 at 5 MHz, where the calibration reads them at 330 and
       430 MHz (0.21 degree of spread there). Block benches take an ideal 20 uA bias.
     - moderate
     - Rows on the spread at 330 and 430 MHz, and block benches fed from the bias cell.
     - Open, in ``signoff/pending`` (``review_r20``).
   * - R21 untrimmed step
     - Untrimmed image runs at 0.1 ns steps read 32.5 and 30.9 dB over the two windows.
     - serious
     - Every image run takes steps of at most 20 ps, and a trimmed case whose two windows differ by
       more than 0.3 dB runs its image again at 10 ps and takes its figures from that run.
     - The trim bench in CI fails when the two windows of any case differ by more than 0.3 dB
       (R22). Untrimmed at 20 ps, run by hand on commit a950e9d with ML1 to ML4 extracted: 31.859
       and 31.859 dB at tt, 31.924 and 31.899 dB at ss_cold. The wanted runs keep 0.1 ns steps, at
       which the conversion bench's 5 MHz output held up to 2 % of error that moved with the time
       points (Design failures, IF mixers and output). The wanted tone of an IRR run may carry an
       error of that order, which no run has measured yet, since no wanted run at 20 ps has been
       compared with one at 0.1 ns. The bench controls' source resistances (R31), which change
       nothing at the IF, moved the trimmed IRR of the same codes by -0.036 dB at tt, +0.003 at
       ss_cold, -0.006 at ss_hot and +0.097 at ff_hot (clean-clone CI runs of d881d4a and f2af6d1).
   * - R22 window check
     - The second window was printed but gated nothing, and the 20 ps step was checked at tt only.
     - moderate
     - The trim command exits with an error, after printing its figures, when the two windows of
       any of its cases differ by more than 0.3 dB.
     - ``make image-step``: at codes 40 and 33 at ss_cold (``signoff sim`` of the image_step bench on
       commit a950e9d, extracted ML1 to ML4) the image less its RF-off partner read 261.73 and 261.51 uV at 20 ps
       and 261.55 and 261.40 uV at 10 ps, so the IRR read 44.796 and 44.827 dB against 44.802 and
       44.831 dB. A least-squares fit of the 5 MHz tone and a slow drift in place of the RF-off run
       was tried on the same runs and read 40.3 to 40.4 dB at ss_cold and 52.4 to 52.5 dB at tt
       (first-order drift) against 44.8 and 52.6 dB, because the 30 to 430 MHz products leak into
       a drift fitted over one IF period, so the RF-off runs stayed then. The IRR runs of the clean-clone
       CI run of 1d5b7c2, which went on to 1 us, were read again over every 200 ns window from 200
       ns on (trimmed, untrimmed and trimmed at 1.62 V, all four corners): from 400 ns on each case
       stayed within 0.15 dB of its 600 to 800 ns figure, and from 200 ns it read up to 6 dB away.
       The runs now stop at 800 ns, a fifth less CPU, and the window checked beside 600 to 800 ns
       is 400 to 600 ns; on those runs the pair differed by 0.04 dB at tt, 0.05 at ss_cold, 0.14 at
       ss_hot and 0.05 at ff_hot. In the CI run of ab98b2f the search found codes 41 and 33 at ff_hot,
       a null of 69 dB with an image of 7 uV, and the pair read 69.17 and 68.72 dB, so the bench
       failed: the image tone moves the chain's DC levels as well, and the image less its RF-off
       partner still held a drift of 13 uV per us, which reads as a 5 MHz tone of 0.8 uV over one
       IF period. The drift is now fitted to the output's mean over each IF period, which every
       tone of the chain leaves alone because each is a multiple of 5 MHz, and the runs stop at
       1 us with the windows from 600 and 800 ns. Step checks at 1 us, run by hand with
       ``weaver.trim --step-check`` on commit ffa4cdd (extracted ML1 to ML4): at codes 39 and 32 at
       tt the drift fit read 46.533 and 46.525 dB at 20 ps (46.544 and 46.541 at 10 ps), the
       RF-off partner with the same fit 46.530 and 46.526, and the RF-off partner without it 46.624
       and 46.636; at ss_cold 45.170 and 45.153 dB against 45.171 and 45.151 with the partner and
       the fit, and 45.288 and 45.296 without the fit. So the fit stands within 0.003 dB of the
       RF-off partner where both take the drift away, and the RF-off run is no longer made. At
       codes 41 and 33 at ff_hot the windows read 69.640 and 70.119 dB at 20 ps and 70.233 and
       70.305 dB at 10 ps: there the 20 ps runs hold an error of 0.1 to 0.55 uV at 5 MHz that moves
       between windows, so a trimmed case whose windows disagree is run again at 10 ps.
   * - R23 calibration current
     - ``calcurrent`` averaged 0.35 to 3.35 us, before the first strobe.
     - moderate
     - The average is taken from 2.56 to 4.06 us, two bits of the phase search that hold a strobe on
       each clock edge (3.05 and 3.80 us) and two DAC steps (3.30 and 4.05 us).
     - ``calcurrent`` at tt in CI: 7.4497 mA in the clean-clone run of commit 1d5b7c2, against
       7.4305 mA over the old window.
   * - R24 error-path corner
     - At ss_hot the path from multiplier to comparator has its corner at 1.96 MHz, and ``err_lpf``
       counts on 37 fF at the comparator input where the first stage gives near 150 fF.
     - moderate
     - Size the low-pass for its real load, so the path has its 3 MHz corner at tt.
     - Open, in ``signoff/pending`` (``review_r24``). ``make errpath`` at ss_hot gives 1.96 MHz and
       a t63 of 127 ns, and 0.004 degree of a 1 degree step is left after 500 ns.
   * - R25 search step
     - At tt, with steps of at most 0.1 ns, the theta detector read 0.08 degree away from a 20 ps
       run, against 0.05 degree allowed, and the ff_hot search gave codes 41 and 40 on two hosts.
     - moderate
     - Steps of at most 50 ps in the search, with no device bypass.
     - ``make search-step`` runs the detectors at the null codes with static logic (40 and 32 at tt,
       42 and 33 at ss_hot) over 1.2 to 1.8 us at each candidate step and at 10 ps, with slopes from
       a partner run with 0.5 degree more LO1 phase error and 0.1 dB more LO2 Q amplitude. Its run
       on commit 3c04aad at both corners (extracted ML1 to ML4, schematic elsewhere) gave these errors:

       ======== ========= ========== =========== ===========
       corner   step      bypass     theta, deg  delta, dB
       ======== ========= ========== =========== ===========
       tt       0.1 ns    no         0.105       -0.0027
       tt       0.1 ns    yes        0.075       -0.0038
       tt       50 ps     no         -0.015      0.00003
       tt       50 ps     yes        0.007       -0.0109
       tt       20 ps     no         0.0013      -0.000004
       ss_hot   0.1 ns    no         -0.003      -0.0011
       ss_hot   0.1 ns    yes        -0.004      0.0089
       ss_hot   50 ps     no         -0.017      0.0008
       ss_hot   50 ps     yes        -0.043      -0.0041
       ss_hot   20 ps     no         0.0010      -0.00001
       ======== ========= ========== =========== ===========

       50 ps cost 414 CPU-seconds at tt against 416 at 0.1 ns, and 404 against 357 at ss_hot. The
       search itself runs d_cosim, whose clock edges add steps, so its own error at 50 ps was not
       measured apart from these static-logic runs.
   * - R26 cores and schedule
     - CI started up to about 30 ngspice runs on 8 cores, and one search took 129 and 219
       CPU-seconds under different loads. The searches took 62 to 73 CPU-minutes each.
     - serious
     - signoff runs with ``-j`` of three quarters of the machine's cores (``nproc``), and a command
       bench runs its first ngspice on its own job and any further run at the same time on a spare
       core, a file lock of the quarter kept back (``weaver.cores``). The trim bench starts its
       untrimmed runs on spare cores while the search runs. One bit every 1.5 cycles and a 1 us
       power-up bring cal_done from 16.56 to 12.55 us after the start, and the search stops 0.1 us
       after it, at 12.65 us. A trim bench lends its core to the others once it starts no more
       runs, and holds its signoff job until no run holds the lent core. Long runs (20 ps) take
       cores before short ones, within a bench and across benches. The IRR runs take no RF-off
       partner (R22).
     - ``make cpu-record`` after the signoff run of CI prints each bench's CPU time, the most
       ngspice runs at once against the cores (it fails above them) and the search's CPU-seconds
       for each simulated microsecond at each corner. ``tests/test_cores.py`` checks the order of
       runs, the lending and that a dead lender's core is never taken. In the clean-clone CI run of
       commit 8d2eb5a: at most 8 runs at once on 8 cores, 234 to 247 CPU-seconds a simulated
       microsecond, 389 CPU-minutes and 67.4 minutes for the whole of ``.ci/run``, against the 80
       allowed on the slower host. The searches end 51 to 53 minutes into the weaver
       configuration's run and the last IRR run 10 minutes after the last search. Four attempts
       are recorded: the core pool and shorter calibration (82 minutes, commit 1d5b7c2), lending and
       800 ns IRR runs (85.5 minutes, commit d77ff7d, while the host ran at 287 to 305), long runs
       first (77.6 minutes, fab6834, at 270 to 279), and IRR runs without the RF-off partner (67.4
       minutes, 8d2eb5a, at 234 to 247). The 40 minutes aimed at on the faster host was not measured here. The two
       signoff jobs that are not trim benches stand idle once the other benches are done, and a
       command cannot tell that they are, so the IRR runs share six of the eight cores. On a host
       at 313 to 348 CPU-seconds a simulated microsecond, the clean-clone CI runs of commits
       f2af6d1 and dcf7a12 took 97.5 and 86.7 minutes (536 and 506 CPU-minutes, at most 8 runs at
       once), over the 80 minutes allowed on the slower host. The clean-clone CI run of commit
       8f6b6c2, on the same circuits at 209 to 234, took 63.5 minutes and 375 CPU-minutes.

The chain after the logic, flow and search-accuracy landings was read in the same way, on its
netlists, benches, RTL and flow scripts, with the logic testbench run on changed copies of the RTL.
Each finding below names the run that covers it now, or says that it is open and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27 search null
     - The IRR at phase codes 39 to 42 (46.6, 52.6, 51.3 and 45.6 dB) fits an image null at 40.4.
       A search at tt on commit 259f40f that saved the comparator inputs read zeroed theta of
       +0.094 mV at code 40 and -0.411 mV at 39, so the detector null in the search lies at 39.8,
       0.6 code (about 0.12 degree) below it. Every decision agreed with the sign of its zeroed
       reading. The R11 record put the detector null at 40.6, from a sweep at 0.1 ns steps on an
       earlier extraction.
     - serious
     - Find what moves the detector null in the search (the extracted block's b-node spread at 330
       and 430 MHz, alpha_c, the pull of the gain code on the theta reading) and remove it in the
       circuit or the layout. A code offset in the logic is no fix.
     - Open, in ``signoff/pending`` (``review_r27``). Static parts move the null only a little. A
       static run at tt at 50 ps, each code less its own shorted reading, put the null at 40.23. The
       search stores its offset at code 32, where the shorted reading lies lower (it moves 0.0067 mV
       a code), so the static null of the search is near 40.1. The search reads code 40 500 ns after
       the code steps from 48, and a step of the phase code kicks theta the wrong way through the
       all-pass stage's re-bias. A run stepped from 48 to 40 read theta still 0.09 mV high after 500
       ns and within 0.005 mV after 750 ns (Design failures, Search logic). A copy of the RTL with
       750 ns for bits 4 and 3 found codes 40 and 32 at tt. With the schematic block in place of the
       extracted one, the same static run put the null at 40.36, and its image null was not
       measured. These were hand runs at tt, not in CI. The trim bench now prints the zeroed
       comparator input at each strobe and the detector null of each trim, at every corner in CI.
       In the clean-clone CI run of commit 8f6b6c2 the phase nulls were 39.81 at tt (code 40 at
       +0.100 mV), 39.72 at ss_cold, 41.74 at ss_hot and 41.00 at ff_hot. At ss_hot code 40, read
       after the step from 48, gave -0.083 mV and code 41, read after the step from 42, -0.162 mV.
       ``make trim-sweep`` now takes its detector readings at the search's 50 ps and less the offset
       stored at code 32, as the comparator does.
   * - R28 cal_done time
     - The README gave cal_done as 12.55 us after cal_en, where the RTL raises it at E24, 12.0 to
       12.5 us after cal_en. 12.55 us is the time into a run with cal_en at 0.3 us.
     - moderate
     - The README states it as the tester trim procedure does.
     - The ``logic`` bench, which now checks cal_done at E24 (R29).
   * - R29 logic schedule
     - The testbench accepted cal_done up to cycle 26 and any strobe 500 ns or more after the last
       input change. A copy of the RTL with cal_done at E26 gave no failures.
     - moderate
     - The testbench holds each strobe, the auto-zero windows, sel and cal_done to their own edges
       of the schedule, with cal_done at E24, and reads the codes 13 us after cal_en rises.
     - The ``logic`` bench in CI. ``make logic-copies`` on commit d0d100a: the RTL gave 0 failures,
       the copy with cal_done at E26 gave 1024 (the earlier testbench gave 0), and the copy with
       every strobe half a cycle late gave 7032 (the earlier testbench gave 3960). The planted fault
       ``answer_on_strobe_edge`` still gives 1516.
   * - R30 model sources
     - No CI bench prints the model's parameters: theta and dA at the first IF come only from
       ``make rfblocks`` at tt, nothing prints alpha_c or the DAC steps, there is no ``.noise`` deck,
       and the error-path offset exists only at ss_cold.
     - serious
     - The model's block runs are made in the bench that prints its rows, at that bench's corner.
     - Open, in ``signoff/pending`` (``review_r30``, ``model`` and the three model rows).
   * - R31 bench controls
     - cal_en, reset and the static pins were ideal sources, and ``startup.sp`` drove the internal
       node cal past the core's two inv_1 drivers.
     - moderate
     - Reset, cal_en, logic_cal and the static code pins of the whole-chain and mismatch benches come
       through 50 ohm, the edges with 1 pF on the node. The startup and trimrange benches reach cal
       through the two inv_1 drivers from a 50 ohm source. The make-target block benches
       (``rfblocks``, ``review_r6``, ``lo2path``, ``errpath``) still hold cal or the comparator
       controls at ideal levels.
     - The benches as run in CI. ``signoff sim`` of single benches on commit c4d4b9d gave the same
       figures as the last CI run for calcurrent at tt (7.44972 mA) and for mismatch at ss_cold
       (0.1208522 degree and 0.01316894 dB), trimrange at tt gave -9.8227 and +10.1257 degrees and
       -1.8766 and +1.8173 dB, and startup at tt 0.952 us, with cal following cal_en through the
       drivers. The clean-clone CI run of commit dcf7a12 gave the same startup, calcurrent,
       trimrange and mismatch figures as that of d881d4a.
   * - R32 strobe gate
     - The strobe is the clock gated by two registered enables, and nothing checked the gate for
       glitches. The flow's constraints set no clock-gating check.
     - moderate
     - Synthesis makes the gate one mux2 with the clock on its select, on which OpenSTA infers no
       clock-gating check, so ``flow/constraint.sdc`` declares data checks at the gate: each clock
       edge must reach the select after the enable of the term it opens has settled and before the
       enable of the term it closes changes. Their slacks count in the flow's setup and hold
       figures, and ``weaver.flow`` fails when a table lacks them.
     - The ``flow`` bench in CI. A flow run by hand on commit 515c801 and the clean-clone CI run of
       dcf7a12 gave a hold slack of 0.0843 ns from these checks (the low-phase enable against the
       rising edge at the fast corner), and a copy of the RTL with the high-phase enable registered
       on the rising edge gave -249.7961 ns.
