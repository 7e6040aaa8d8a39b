Tester trim procedure
=====================

The macro trims its own I/Q phase and gain once, on the tester, with no RF tone. The tester runs
the on-chip search, reads the two 6-bit codes it found, and from then on drives them on the static
code pins. This page gives the pin sequence and the clock cycles, from ``rtl/trim_sar.sv``; the
logic bench ``tests/rtl/tb_trim_sar.sv`` checks the same schedule (``make test-logic``).

Conditions
----------

- ``vdd`` and ``dvdd`` within 1.62 to 1.98 V, the bias settled (the startup bench, with one diode on
  each bias line and a 1 us supply ramp, gave 0.99 us or less at every corner, on the schematic, in
  the clean-clone CI run of fab6834; the blocks' own bias inputs take longer).
- LO1 (380 MHz) and LO2 (50 MHz) running on all eight LO pins: LO1 at 0.4 V peak and LO2 at 0.1 V
  peak on each pin, sine, from 50 ohm. The conversion gain follows the LO2 level. The search
  measures the products of the LO1 leak of the RF mixers, so both LOs must run; the RF source may
  stay connected, because ``cal_en`` high turns the RF port off.
- ``clk`` at 2 MHz with a 50 % duty cycle. Trials, strobes and answers fall on both edges: each
  bit is strobed one whole period (500 ns) after its trial and its answer is registered one
  half-period (250 ns) after the strobe, so a duty cycle away from 50 % shortens one of the two.

Sequence
--------

Edge E0 below is the first rising edge of ``clk`` that sees ``cal_en`` high; En is the n-th rising
edge after it, 500 ns apart.

1. Hold ``rst_n`` low for at least one clock period with ``cal_en`` low, then raise it. Reset sets
   ``cal_phase`` and ``cal_gain`` to 32 and clears ``cal_done``.
2. Raise ``cal_en``. The DACs leave the static pins and take code 32 at once, and the error path
   powers up. ``cal_en`` passes a two-flop synchroniser, so the search counts from E1.
3. E1 to E2: power-up of the error path (at least 1 us after ``cal_en`` rises, counting the
   synchroniser).
4. E2 to E4: the comparator auto-zeroes with the theta detector selected, the theta multiplier's
   x-port shorted behind its coupling capacitors.
5. E4 to E13: six phase bits, MSB first, one every 1.5 periods. Bit 5 is tried at E4, strobed in
   the high half-period after E5, and decided on the falling edge after E5, where bit 4 is tried;
   the strobes fall in the high and the low half-periods in turn. The last phase bit is decided at
   E13. The gain code stays at 32 meanwhile.
6. E13 to E15: the comparator switches to the Delta detector and auto-zeroes again.
7. E15 to E24: six gain bits on the same schedule, the phase code held at its result.
8. E24: ``cal_done`` rises, and ``cal_phase[5:0]`` and ``cal_gain[5:0]`` take the codes found.
   E24 comes 12.0 us after E0, so ``cal_done`` is high at most 12.5 us after ``cal_en`` rises (the
   whole-chain search of the trim bench, with ``cal_en`` at 0.3 us, read ``cal_done`` at 12.55 us at
   every corner in the clean-clone CI run of d77ff7d, on the same search).

Reading the codes
-----------------

Wait for ``cal_done`` high, or 26 clock periods (13 us) after ``cal_en`` rises, then read
``cal_phase[5:0]`` and ``cal_gain[5:0]`` while ``cal_en`` is still high. The codes hold while
``cal_en`` stays high and after it falls (only reset returns them to 32); ``cal_done`` falls on the
third rising edge after ``cal_en`` falls.

Returning the codes
-------------------

Drop ``cal_en`` and drive the codes read on ``phase_code[5:0]`` and ``gain_code[5:0]``, from fuses
or a register of the host chip. While ``cal_en`` is low the DACs take these pins directly, the RF
port is on and the error path is powered down. A die whose search ends on code 0 or 63 has its null
at or beyond the end of the trim range (the trimrange bench gives the gain range, and a lower bound of
the phase range, at each corner) and should be rejected.

Checking the trim
-----------------

With the codes on the static pins, a tone at 435 MHz and one at 325 MHz of the same level at
``rf_in``, one after the other, give the wanted and the image 5 MHz outputs at ``if_p`` and
``if_n``; their ratio is the IRR. The trim bench measures it in this way on the whole chain at every
corner, with the slow drift of the output's DC levels fitted over each IF period and taken away
before the tone is read (README, Results).
