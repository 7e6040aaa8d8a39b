Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Search logic
------------

- cal_done rose at the start of cycle 33. The cycle counter starts one edge after the synchroniser
  sees cal_en, and done was registered one edge after the last gain decision. Done is now registered
  at the edge that ends the last strobe cycle, so it rises at the start of cycle 32.
- The first testbench counted unknown outputs after reset in thousands. The reset was held low from
  time zero, so the asynchronous reset never saw a falling edge and the negative-edge registers stayed
  unknown until their first clock. The testbench now pulses reset low after time zero, as the tester does.
- In the first whole-chain search every decision came out the same and the sequence ran at twice the
  clock rate, with no strobe. The input bridges of d_cosim had a band between 30 and 70 % of the
  supply in which they pass an unknown state, so each rising clock edge reached Verilog as 0-x-1, which
  counts as two rising edges. The bridges now have one threshold at half the supply.
- The IRR runs at static codes read 32 dB where the detector sweeps promised 44 dB. d_cosim gives its
  outputs only after time zero, so the operating point is solved with every code bit low and the
  LO2 path and the IF output re-settle from code 0 during the first 400 ns. The IRR window then
  started at 400 ns.
- Even from 400 ns, adjacent 200 ns windows at codes 41 and 33 read 44.2 to 47.3 dB. The IRR runs
  now take the static pins through plain wires, so the codes are present at the operating point, but
  windows from 200 ns to 2 us at tt still read 48.2 to 52.5 dB with the image near 1e-4 V. An RF-off
  run of the same codes shows why: 1e-5 to 4e-5 V at 5 MHz whose phase wanders from window to window,
  the drift of the coupling networks as the LO drives start at time zero. Each IRR run now has an
  RF-off partner whose output is subtracted, and windows from 600 ns on then agree within 0.3 dB
  (50.1 to 50.7 dB).
- With the LO1 limiter in the chain, the RF-off runs at the default reltol held 4e-5 to 2.6e-4 V at
  5 MHz, with a phase that changed from window to window, and IRR over phase codes at tt jumped by
  up to 6 dB between neighbours. The same run at reltol 1e-4 held 1.2e-5 to 1.8e-5 V, so the noise
  was the integration's, from the hard-switched LO1 products. The image and RF-off runs of a trimmed
  case now run at reltol 1e-4, which takes about three times the CPU time, and at tt codes 40 and 32
  then gave 47.4, 47.2 and 47.2 dB over three windows from 400 ns.
- reltol 1e-4 made adjacent windows agree, but not the answer. At codes 40 and 32 at tt, with ML1 to
  ML4 extracted, the image output read 1.65e-4 V at reltol 1e-4 with steps of up to 0.1 ns,
  9.2e-5 V with steps of at most 20 ps and 9.1e-5 V with 10 ps. When the step is left to grow, the I
  and Q paths take different integration errors from the 380 MHz products, and the image reads 5 dB
  high. The image runs of a trimmed case now take steps of at most 20 ps at the default
  reltol, which costs about 2.5 times the CPU time of a default run (reltol 1e-4 cost 3.5 times). The
  wanted output moves by 0.14 % between the two steps, so its runs keep the default.
- The limiter's edges nearly doubled the time points of the whole chain (11,000 for 600 ns against
  about 6,000 before), and the extracted IF mixers hold four times the devices of the schematic, so
  the search took 37 CPU-minutes at tt with the machine loaded, against 10 to 12 before. Output
  capacitors on the limiter cut the time points only by a fifth and moved the leak against the
  signal by 0.04 degree, so they were not kept.
- The untrimmed IRR read 32.5 and 30.9 dB over two adjacent windows. Its image runs still took
  steps of up to 0.1 ns, which the trimmed image had shown to be wrong. Every image run
  now takes steps of at most 20 ps, which gave 31.859 dB in both windows at tt, and the trim command
  fails when the two windows of any case differ by more than 0.3 dB.
- A least-squares fit of the 5 MHz tone and a slow drift over the window was tried in place of the
  RF-off partner run. It read 40.3 dB at ss_cold and 52.4 dB at tt where the RF-off runs gave 44.8
  and 52.6 dB, because the 30 to 430 MHz products at the output leak into a drift fitted over one IF
  period. The RF-off runs stayed until the drift was fitted to the mean over each IF period, which
  those products leave alone (the ff_hot note below).
- With steps of at most 0.1 ns the search's theta detector read 0.105 degree away from a run at
  10 ps at tt, twice the 0.05 degree allowed for it. Steps of 50 ps read 0.015 degree for the same
  CPU time at tt and 13 % more at ss_hot. Device bypass saved a fifth of the CPU time but moved the
  delta reading by 0.011 dB, so it is not used.
- CI started up to about 30 ngspice runs on 8 cores. signoff ran as many benches as cores, and each
  trim bench started all its IRR runs at once beside them, so one whole-chain run took 129 or 219
  CPU-seconds depending on the load. signoff now runs on three quarters of the cores, and a command
  bench's runs beyond its first take a spare core from a pool of file locks (``weaver.cores``).
- With the pool alone, the last 22 minutes of CI were the tt trim bench's six IRR runs on three
  cores, while the benches that had finished held their cores idle. A trim bench now lends its core
  once it starts no more runs. In the CI run of d77ff7d its IRR runs were meant to take cores
  longest first, but each run asked for its core only after writing its deck, so the threads raced
  and tt's two wanted runs took cores before its image and RF-off runs; its last run started 580 s
  after its search ended. A run now says whether it is long when it asks, the long runs of a bench
  go first whatever the order of asking, and a short run takes no spare or lent core while another
  bench has a long run waiting.
- Two clean-clone CI runs on the same circuits read IRR up to 0.08 dB apart with the same codes, and
  an earlier one found other codes at ff_hot. Magic writes the extracted block's 370 parasitic
  capacitors in a different order in each extraction, and ngspice's time points follow the order of
  the netlist: one deck gave identical output twice with one netlist and other time points with the
  other. ``weaver.fingers`` now writes each capacitor with its two nodes sorted, sorts the
  capacitors and numbers them again, and sorts the devices; two extractions of the same layout give
  one merged netlist, byte for byte (tests/test_fingers.py, and two extractions run by hand).
- The clean-clone CI run of ab98b2f, the same product code as fab6834, failed: at ff_hot the search
  found codes 41 and 33 (41 and 34 in the two runs before it), which gave 69.17 dB over 600 to 800
  ns and 68.72 dB over 400 to 600 ns, and the trim command's window check (0.3 dB) stopped the bench.
  Near 69 dB the image is about 16 times smaller in amplitude than at 45 dB, so the same error moves
  it by more decibels. Read again over every 200 ns window of those runs, the image less its RF-off
  partner still held a drift of about 13 uV per us: the image tone moves the DC levels of the chain
  as well, which the RF-off run does not. Over one IF period a drift of slope b reads as a tone of
  b T / pi, here about 0.8 uV against an image of 7 uV, and windows of 200 ns starting every 50 ns
  from 400 ns read 68.7 to 70.9 dB. The IRR runs now take the drift away by a fit to the output's mean over each
  IF period, in place of the RF-off run (``measure.tone_over_drift``), and stop at 1 us with the
  windows from 600 and 800 ns.
- The clean-clone CI run of 758d06f, the first with the logic and flow benches, passed every
  signoff step and then failed at the CPU record: the two benches printed no CPU time, and the
  record also reads the vvp log named run.log as a deck's. Both now print bench_cpu_s, the
  testbench log is testbench.log, and a bench that starts no ngspice run says so in a file that the
  record reads in place of its table of runs.
- The logic bench never cleared its count of cycles to cal_done between searches, so a late cal_done
  in one search would have been hidden by the count of the one before. The count is cleared before
  each search starts.
- At tt the search settles on phase code 39, where codes 40 and 32 give 52.52 dB (a hand run on
  these circuits). It reads code 40 500 ns after the code steps down from 48, and its zeroed theta
  there read +0.100 mV in the clean-clone CI run of 8f6b6c2, where a settled reading gives about
  -0.03 mV, so bit 3 was dropped. A step of the phase code first drives theta the wrong way. In a
  run at tt with static codes stepped from 48 to 40, theta went from 3.03 mV to 5.08 mV within 160
  ns before falling to its settled -0.10 mV. It was still about 0.09 mV high 500 ns after the step
  and within 0.005 mV after 750 ns. Meanwhile the LO2 amplitude rose 2.4 % on I and fell 2.1 % on Q
  for about 100 ns. We take the cause to be the all-pass delay node, whose DC level follows the DAC
  current (by the square law about 12 mV for 8 codes, not probed). Cx carries that step onto the M2
  gate, which re-biases through 200 kohm over about 40 ns, and M2 runs near weak inversion, so its
  current jumps with it. Re-bias resistors of 50 kohm settled the step well inside 500 ns, but they
  lowered the LO2 level by 3.4 dB (100 kohm: 1.0 dB), which the conversion gain can't spare, so they
  were not kept. At ss_hot the same step was still 0.33 mV (about 1.8 codes) from its settled value
  at 500 ns and within 0.01 mV at 750 ns. A copy of the RTL that gives the trials of bits 4 and 3
  750 ns each found codes 40 and 32 at tt, where the landed search finds 39 and 32. Its search ran 1
  us longer for about the same CPU time (2124 against 2107 CPU-seconds on a lightly loaded host).
  These were hand runs outside CI, with ML1 to ML4 extracted. The fix is still open, in the all-pass
  stage or in the schedule, because with 500 ns bits 2 to 0 would still keep up to about a code of
  error at ss_hot. The trim bench now prints the zeroed comparator input at each strobe and the
  detector null that it gives.

RF mixer
--------

- A degenerated gm device at low gm/ID could not give both +10 dB and a 0.25 V leak at 1 mA, because
  that ratio needs a gm/I near 15 per volt in the switched current. The gm device runs at gm/ID 16
  without degeneration, the first-IF pole sits at 250 MHz, and the IF amplifier makes up the missing
  0.7 dB.
- The pole capacitor was first sized from the 356 ohm load alone. The switches' output resistance
  lowers the load to about 318 ohm, so the pole landed at 286 MHz. The capacitor was resized to 1.0 pF.
- 0.093 dB of the 0.5 dB LO1 gain error reached the first IF. The 16 um switches were too soft and
  the gm device touched triode at the LO crossings. Switches of 32 um and a switch-gate bias 0.1 V
  higher pass 0.072 dB.

IF mixers and output
--------------------

- The first quad (gm/ID 8) expanded with LO2 (d ln out / d ln LO2 of 1.3 to 1.4), because the pair
  with less current leaves square law first. At gm/ID 11 the slope is 0.83.
- The lower pairs touched triode at the leak peaks and compressed the leak products by 12 %. The
  quad-gate bias was raised from 1.40 to 1.54 V.
- Without port dummies the b-node phase spread was 15 degrees at 330 MHz. Dummies that paired b2 with
  the opposite-sign b3 pin, as the theta y-port does, made it worse (13 and 30 degrees), because each
  multiplier port's load depends on its partner pin. Pairing b2 with b3 of the same sign gives 0.17
  and 0.21 degree.
- The error detectors nulled two to three codes from the image null (R11). On the IF-mixer side an
  ideal product of the b nodes read 2.56 degrees and 0.043 dB where the leak reached the first IF with
  2.68 degrees and 0.062 dB (rfblocks at tt). Four causes were found and mended in turn:

  - The dummy summing network paired b2 with b3 of the opposite sign, so it carried another leak
    product than the real one and loaded b2 and b3 unlike b1 and b4 (0.085 degree at 330 MHz).
    b2 and b3 are now summed with the same sign.
  - Each b pin drives three multiplier ports, which leaves one port's worth of coupling to its
    partner pin. Even with ideal multipliers the reading was 0.06 degree and 0.007 dB low.
    A neutralizing port to the partner pin of the other sign cancels it.
  - The first IF carries about 35 mV of common mode at 760 MHz, which differs between I and Q. Tails
    at 0.05 V beyond saturation were nonlinear on the leak swing and mixed that common mode into the
    I/Q errors. The tails are now 86/1 with their sources at 0.36 V.
  - The quads driven by the full LO2 swing reached their switching region, so the LO2 slope was
    1.02 for the leak and 0.83 for the signal. A capacitive divider now passes about half of the
    swing and the slopes are 0.96 and 0.98 at tt. Quads in weak inversion were tried first and made
    it worse (0.82 against 0.73), because the difference follows frequency, not leak amplitude.

  With the RF mixer of the first chain the reading is then 2.672 degrees and 0.058 dB at tt against
  2.683 and 0.062 at the first IF, and the b-node phase spread fell to 0.010 and 0.016 degree.
- Quad gates raised to 0.12 V below vdd starved the quads in the whole chain at ff_hot, where the bias
  gives about 25 uA, and conversion fell to 4.7 dB. The gates sit 0.15 V below vdd, the loads are
  1.38 kohm, and the IF amplifier gain is 1.9 dB higher.
- The conversion bench ran at 0.1 ns steps, and its figure moved with the time points. Adding
  50 ohm and 1 pF to the reset line, which reaches only the logic and changes nothing at the IF,
  took the gain at ff_hot from 7.06 to 6.894 dB, and over successive 200 ns windows one run read
  21.20, 21.32 and 21.50 mV where the other read 21.10, 21.03 and 21.09 mV (``signoff sim`` at
  ff_hot on commit f2af6d1, with and without the reset line's 50 ohm and 1 pF). The same two decks
  at 20 ps steps, the clean-clone CI run of commit dcf7a12 and a ``signoff sim`` of it without the
  50 ohm and 1 pF, both gave 21.246, 21.215 and 21.204 mV (6.936 dB over 400 to 600 ns), so the
  0.1 ns runs held up to 2 % of integration error. The bench now runs at
  20 ps, about 1.5 times the CPU (189 against 130 CPU-seconds at ff_hot).

ML1 to ML4 layout
-----------------

- The first script routed each net from its devices to a track that ran only as far as its last
  device and joined the channels through adjacent metal4 columns. The extraction gave the four
  mixers 1.1 degrees of phase spread at 430 MHz and 7 fF between the I and Q degeneration nodes.
  Every track now runs the whole width, each signal track and column has a vss neighbour on either
  side, and each mixer's two pins take mirrored places in every channel. The spread fell to
  0.15 degree, and with the larger devices of the final mixers it is 0.21 degree at 330 and 430 MHz
  and 0.035 degree at 5 MHz (``signoff sim signoff/ml_quad.toml ml_quad --corner tt``, extracted).
- The extracted block simulated every finger as its own transistor, 172 devices against 44 in the
  schematic, which made it the largest block of the whole chain. The benches now take Magic's
  extraction with the parallel fingers of each transistor merged into one instance with m and mult
  (``weaver.fingers``). The first merge also joined the resistor units, and the phase spread of
  ML1 to ML4 rose from 0.027 to 0.10 degree at tt: ngspice dropped m on the kit's width-named
  resistor wrapper (``sky130_fd_pr__res_high_po_1p41``) in a deck where no plain ``res_high_po``
  instance stood before it, and simulated one unit. The resistors now stay unit by unit. The merged
  netlist gives 0.022 to 0.037 degree over the four corners (``signoff run signoff/ml_quad.toml``)
  in a third of the CPU time.
- ngspice's compose read a minus sign between two values as a subtraction, so a spread taken over
  negative phases came out as zero. The benches now fill such vectors element by element.

Error path
----------

- A PMOS Gilbert multiplier, chosen so that an NMOS auto-zero switch could sit near ground, gave only
  1.5 mV per degree within the gate-area limit. The multiplier is NMOS, with a low-threshold PMOS
  auto-zero switch and its own inverter.
- An NMOS switch on the 1.1 V summing nodes did not close at 1.62 V, ss, -20 C. It became a
  low-threshold PMOS.
- The Delta null moved 0.014 dB at plus and minus 5 degrees, from the multiplier's internal delay and
  the port networks' cross-loading. A series resistor at the faster port's gates balances it.
- With the x-port on the quads, the auto-zero left 8 % of the multiplier offset, because the quads'
  output resistance differs between the balanced and the switching state. The ports were swapped and
  1 % is left.
- The first output filter gave 66 dB at 100 MHz, because the quads' output resistance halves the load.
  The output capacitors grew to 2.4 pF and the low-pass sections were re-scaled.
- Latch inputs clamped to ground were kicked below ground at each reset and leaked the stored offset.
  They are clamped to a 0.54 V tap.
- The StrongARM without internal resets and with a strong tail had about 0.1 mV of hysteresis. It has
  internal resets and a weak tail.
- Decisions taken during auto-zero disturbed the preamplifier outputs. The latch tail is off while
  az is high.
- At ff_hot, 8 um latch inputs pulled the floating storage nodes to -0.6 V. The inputs are 4 um and
  300 fF hold the preamplifier outputs.
- The first mismatch bench missed both offset rows by far at ss_cold on the schematic: 1.25 degree of
  sigma over the 17 samples whose phase null lay within the bench's 4 degrees, and 0.37 dB over all
  20. The multiplier outputs at auto-zero showed why. Their sigma was 77 % (theta) and 81 % (Delta)
  of the output for one radian or one unit of gain error, from 2/0.15 quads and 0.35 um load
  resistors, and a run without mismatch gave 0.025 degree, so the offset was random. The
  diode-loaded preamplifier, with a gain near 9, could not store that offset in its range, and the
  StrongARM's own offset was divided only by 9 (R12). The repair:

  - Quads of 8/0.15 near weak inversion, a 16/0.15 lower pair and 1.41 um wide loads, which bring
    the raw offset to 30 % and 27 % sigma.
  - A preamplifier of two resistor-loaded stages, each with output offset storage on 410 fF, with a
    gain of 53 at tt and 65 at ss_cold, and an NMOS StrongARM with an 8/0.5 input pair.

  With the auto-zero as built, 20 samples then gave 0.095 degree and 0.020 dB sigma at the bench's
  earlier steps of 0.125 degree and 0.04 dB, every null within one step of mid-scale.
- The SR latch, driven straight from the NMOS StrongARM, loaded the latch outputs by its state and
  kept its last decision for plus and minus 3 mV at tt. Matched inverters now sit between the latch
  and a NOR SR latch.
- Quads of 4/0.3 under 19 kohm loads went into triode at ss_cold and the theta slope fell to
  0.9 mV per degree. The loads are 15.7 kohm, which leaves the quads 0.2 V or more.
- With quads in moderate inversion, the x drive that returns after the auto-zero modulated the quad
  currents, and their stored offset was wrong by up to 0.4 degree (0.23 degree sigma over four
  samples). Near weak inversion the offset current follows the tail current and the error fell
  about eight times.
- A short-channel second preamplifier stage (16/0.35) gave a total gain of only 23 at tt, because its
  output resistance was close to its load. It is 20/0.6 with a larger drop.
- The larger multiplier gates with the old 4 kohm x gate resistors moved the Delta null at +5 degrees
  to -0.017 dB. 0.4 kohm on x and 1.5 kohm on y balance it again.
- The 0.15 um quads' lower output resistance raised the multiplier output pole to 9.8 MHz and left
  68 dB at 100 MHz at tt. Output capacitors of 3.3 pF restore both.
- The first mismatch bench stepped the bench-made LO2 errors by 0.05 degree and 0.01 dB, and one of
  its first two samples ended the gain search on code 63. With 0.02 dB steps (1.6 degrees and
  0.64 dB of range) the first 20-sample run still ended 6 phase searches and 2 gain searches on their
  first or last code. The steps became 0.125 degree and 0.04 dB (4 degrees and 1.28 dB). A search
  that ends on its first or last code prints no offset, so the sample counts as not measured instead
  of giving a clipped figure. Three phase searches still ended there.
- Once the error path was repaired, every gain null of the 20 samples lay within one 0.04 dB step,
  so the gain sigma read 0.020 dB, the bench's own resolution. The steps are now 0.05 degree and
  0.01 dB (1.6 degrees and 0.32 dB of range).

Bias and LO2 trim
-----------------

- All-pass mirrors at L = 0.15 gave 37.5 uA from a 1:1 copy of 20 uA (DIBL and a 1:2 width slip).
  They use L = 0.5 and equal unit widths.
- One DAC span cannot give both plus and minus 7 degrees and 1.3 dB, because the phase moves 0.55 rad
  and the gain 0.47 neper for one neper of bias. With strong-inversion gm1 and the pole at 35 MHz
  the ratio is 6.2 degrees per dB, so the phase range is plus and minus 8 degrees.
- The gain trim moved the phase by 0.63 degree over its range with the pole at 39 MHz, because the gm2
  gate loads the C0 node and changes with igm. C0 grew to 322 fF (pole at 35 MHz) and the move is
  0.21 degree.
- The first chain's trim range was plus and minus 5.4 degrees at ss_hot and 0.81 dB at ss_cold, at
  1.62 V, against the specification's 5 and 0.8 with almost no margin for mismatch and extraction.
  The fixed part of each DAC side was cut from 194 to 150 units and the unit raised from 89 to 111 nA,
  so the mid-scale current stays near 20 uA and the span grows from 14 to 17 % of it. The same runs
  then gave 6.7 degrees and 1.02 dB.
- In the first start-up circuit the shut-off device could not pull the start-up node down once the
  core ran, leaving it at 0.93 V. The pull-up is longer (1.4 uA) and the shut-off device wider.
