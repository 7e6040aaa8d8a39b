# piaffe-weaver

A self-trimmed Weaver image-reject downconverter, a hard macro on SKY130 at 1.8 V (1.62 to 1.98 V,
-20 to 85 C). It converts a 435 MHz tone to a 5 MHz IF through two quadrature mixing stages (LO1 at
380 MHz, LO2 at 50 MHz) and cancels the image at 325 MHz in the difference of the I·I and Q·Q products.
Image rejection of at least 40 dB comes from one production trim. With the RF port off, the
single-balanced RF mixers leak LO1, the four IF mixers turn that leak into the products b1 to b4, and
two error multipliers with a 3 MHz low-pass give V_theta = LPF((b4 - b1)(b2 - b3)) and
V_Delta = LPF(b4² - b1²) without any test tone. A comparator and a successive-approximation search set
two 6-bit current DACs that tune the LO2 all-pass stages, phase first and gain second. Each bit gets
500 ns of settling before its strobe and is decided on the opposite clock edge 250 ns later, so a bit
takes 1.5 cycles of the 2 MHz clock and cal_done rises at calibration cycle 24, 12.0 to 12.5 us
after cal_en.
The tester reads the codes and returns them on static pins.

```
                      LO1 I/Q 380 MHz                         LO2 I/Q 50 MHz
                            |                                       |
                       lo1_limiter                           allpass I <--+-- trim_dac phase
                            |                                allpass Q <--+-- trim_dac gain
  rf_in --[off in cal]--> rf_mixer I and Q --ii, iq--+           |   |         ^
                                                     v           v   v         |
                        if_coupling, then ml_quad: ML1 = I·I  ML2 = I·Q  ML3 = Q·I  ML4 = Q·Q
                                             |  b1      b2         b3         b4
                  +--------------------------+----------------------------------+
                  |                                                             |
  if_out: b4 - b1 -> RC low-pass 20 MHz -> IF amplifier -> if_p, if_n           |
                                                                                |
  err_mult theta (b4 - b1)(b2 - b3) -> err_lpf --+                              |
  err_mult Delta (b4 - b1)(b4 + b1) -> err_lpf --+-> comparator -> trim_sar ----+
                                                    (auto-zero)    (phase, then gain)
```

The LO1 limiter drives the RF mixer switches at a fixed swing, so that the leak carries the signal's
I/Q errors and LO1's amplitude error does not move the leak's phase. Both RF mixers take their gate
bias from one node.

The macro takes LO1 at 0.4 V peak and LO2 at 0.1 V peak on each pin, sine, from 50 ohm. The
conversion gain follows the LO2 level. The IF pins drive a load of at most 1 pF each and no
resistive load. The benches add 50 kohm across them, and with that load and ML1 to ML4 extracted the
conversion gain fails 6 dB at ff, 1.62 V, 85 C (Crossed corners).

## Layout

ML1 to ML4 are drawn as one common-centroid block (`ml_quad`) by `layout/ml_quad.tcl`, a Magic script
that reads the device sizes from `cells/ml_quad.sp` and places each device's fingers in mirrored
order along its row, with two dummies at each end. Every metal3 track runs the whole width of its
channel with a vss track on either side, and each mixer's two pins take mirrored places in every
channel and among the metal4 columns. The coupling capacitors and bias resistors stay in the
schematic leaf `if_coupling`. `make layout` writes `build/layout/ml_quad.gds`, and `make picture`
writes the figure below.

![ML1 to ML4](doc/ml_quad.png)

The configuration `signoff/ml_quad.toml` (kind analog) holds the block to Magic's and the kit's
KLayout DRC, netgen LVS and capacitance extraction, with one row on the block alone: the phase spread
of ML1 to ML4 from a 55 MHz first IF to 5 MHz with equal inputs, at most 0.1 degree. The benches take
Magic's extraction (`layout/extract.tcl`) with each transistor's parallel fingers merged into one
instance with `m` and `mult` (`weaver.fingers`), so the block simulates 56 devices instead of 172;
signoff matches that netlist against the schematic. It gives 0.022 to 0.037 degree over the four
corners (`signoff run signoff/ml_quad.toml` on commit c04608a), where the schematic gives zero.
Every bench of `signoff/weaver.toml` simulates the extracted block.

## Search logic

The search (`rtl/trim_sar.sv`) is one SystemVerilog source for the ngspice d_cosim runs, the Icarus
testbench and the OpenROAD flow. The `logic` bench builds the testbench from source and runs all 64
targets in both senses of the comparator, against comparator models that answer X for 5 ns after
each strobe and during auto-zero. It counts the failed checks, and every unknown output from the
end of reset on. The testbench holds the search to its schedule: each of the twelve strobes must
rise at its own clock edge and last one half-cycle, the auto-zero controls and sel must change only
at the edges of their windows, cal_done must rise at E24, and the codes are read 13 us after
cal_en rises, as a tester would. `make logic-copies` runs it on two deliberate slips applied to
copies of the RTL (`tests/cases/`): cal_done at E26 gave 1024 failures, where the earlier
testbench gave none, and every strobe half a cycle late gave 7032.

The `flow` bench runs the stock OpenROAD flow for sky130hd on one core with a fixed
seed, with the 2 MHz clock, a 5 % derate and the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty of the standard cells. It reads the detailed router's DRC markers, the antenna nets
and the worst slack of each corner from the final database.

| Figure | Value |
|---|---|
| failed checks of the search testbench | 0 |
| unknown outputs after reset | 0 |
| routing and antenna violations | 0 |
| worst setup slack, both corners | 146.60 ns |
| worst hold slack, both corners (the strobe gate's check, fast corner) | 0.084 ns |

These come from the CI run named under Results. The strobe output is the clock gated by two
registered enables in one mux2 with the clock on its select. OpenSTA infers no clock-gating check
on that cell, so `flow/constraint.sdc` declares the checks as data checks at the gate: each clock
edge must reach the select after the enable of the term that it opens has settled, and before the
enable of the term that it closes changes. Their slacks at both corners count in the setup and hold
figures, where the check against the closing edge counts as hold. A copy of the RTL with the
high-phase enable registered on the rising edge, run through the flow by hand, gave a hold slack
of -249.8 ns.

## Results

The table is the `table.md` that `signoff run signoff/weaver.toml` wrote in `make test`, run by
`.ci/run` with an empty HOME in a clean clone of commit 8f6b6c2 on 2026-12-22, which exited 0 after
63.5 minutes. The figures below the table and under Run time come from the same run. ML1 to ML4
are the extracted layout in every bench (each transistor's fingers merged), and every other block
is the schematic, simulated in ngspice with the kit's models, junction areas and estimated wire
loads (hence "on the schematic" in the status). Every row that is missed or not measured stands in
`signoff/pending` with its reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IRR after the on-chip search, every corner, ML1 to ML4 extracted | at least 40 | 44.983 | dB | ss_hot | 44.983 | 49.583 | met on the schematic |
| IRR after the on-chip search, typical | at least 40 | 46.497 | dB | tt | 46.497 | 46.497 | met on the schematic |
| IRR at mid-scale codes, printed | no limit | 31.859 | dB | tt | 31.448 | 31.929 | measured on the schematic (stretch) |
| IRR after trim, stretch goal | at least 50 | 46.497 | dB | tt | 46.497 | 46.497 | missed on the schematic (stretch) |
| IRR loss at 1.62 V with codes found at 1.8 V | at most 3 | 0.194 | dB | tt | 0.194 | 0.194 | met on the schematic (stretch) |
| most negative I/Q phase change | at most -5 | -6.6188 | deg | ss_hot vdd=1.62 | -9.8227 | -6.6188 | met on the schematic |
| most positive I/Q phase change | at least 5 | 6.8478 | deg | ss_hot vdd=1.62 | 6.8478 | 10.126 | met on the schematic |
| most negative I/Q gain change | at most -0.8 | -1.472 | dB | ss_cold vdd=1.62 | -2.0919 | -1.472 | met on the schematic |
| most positive I/Q gain change | at least 0.8 | 1.4241 | dB | ss_cold vdd=1.62 | 1.4241 | 2.027 | met on the schematic |
| error-path offset sigma, phase | at most 0.25 | 0.12085 | deg | ss_cold, sigma of 20 samples | 0.12085 | 0.12085 | met on the schematic |
| error-path offset sigma, gain | at most 0.05 | 0.013169 | dB | ss_cold, sigma of 20 samples | 0.013169 | 0.013169 | met on the schematic |
| share of dies with IRR of 40 dB or more after trim, in the model | at least 0.95 |  |  |  |  |  | not measured |
| model IRR less transistor IRR, untrimmed | at least -3, at most 3 |  | dB |  |  |  | not measured |
| model IRR less transistor IRR, trimmed | at least -3, at most 3 |  | dB |  |  |  | not measured |
| RF port to IF output, 435 MHz to 5 MHz | at least 6 | 6.936 | dB | ff_hot | 6.936 | 13.533 | met on the schematic |
| supply current in calibration mode | at most 10 | 7.4497 | mA | tt | 7.4497 | 7.4497 | met on the schematic |
| supply ramp from zero to bias within 2% of final | at most 10 | 0.98557 | us | ss_cold | 0.94595 | 0.98557 | met on the schematic |
| self-checking search bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations of the search logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast, 5% derate | at least 0 | 146.6 | ns | tt | 146.6 | 146.6 | met |
| worst hold slack, slow and fast, 5% derate | at least 0 | 0.0843 | ns | tt | 0.0843 | 0.0843 | met |

The phase trim-range rows are read 250 to 450 ns after the codes step from code 0, before the LO2
path settles, so the settled phase range is wider. The offset rows come from the mismatch bench,
which drives the error path with b-node products of 0.1 V peak, larger than the core gives (`make
rfblocks`), so they hold for that drive. The start-up row is the bias cell with one diode on each
line, after a 1 us supply ramp.

The search gave codes 39 and 32 at tt, 39 and 32 at ss_cold, 41 and 33 at ss_hot and 40 and 33 at
ff_hot, with cal_done 12.55 us into the run (cal_en at 0.3 us). IRR over 800 to 1000 ns read
46.50 dB at tt, 45.17 at ss_cold, 44.98 at ss_hot and 49.58 at ff_hot, and over the window checked
beside it, 600 to 800 ns, 46.52, 45.15, 44.97 and 49.64 dB. Every image run kept its 20 ps steps,
as no trimmed case's windows differed by more than 0.3 dB. Untrimmed IRR is 31.4 to 31.9 dB, with
its two windows within 0.06 dB. Each tone is read after the slow drift of the output's DC levels
is fitted to its mean over each IF period and taken away.

The search steps at 50 ps, where its detectors read within 0.02 degree of 10 ps steps, while the
0.1 ns steps used before read the theta detector 0.105 degree away at tt (`make search-step`). Its
answer sits one code below the best-IRR code at tt, where codes 40 and 32 gave 52.6 dB in an
earlier landing's CI and in the trim sweep, so the stretch goal of 50 dB at tt is missed with
46.5 dB. The search reads code 40 500 ns after the code steps down from 48, before the LO2 path
has settled from that step, and drops bit 3 (design review R27 and Design failures, Search logic).
Codes 40 and 32 gave 52.52 dB in a hand run at tt on these circuits. The fix is not made yet, and
R11 and R27 stay open in `signoff/pending`. The trim bench prints what the comparator saw at each
strobe, its input less the offset stored at the end of the auto-zero (`strobeN_zeroed_mv`, with the
code on the pins), and the code at which each trim's readings cross zero, interpolated between the
nearest codes read on either side (`phase_detector_null_code` and `gain_detector_null_code`).
In the run named above the phase readings crossed zero at 39.81 at tt, 39.72 at ss_cold, 41.74 at
ss_hot and 41.00 at ff_hot, and the gain readings at 32.51, 32.80, 33.08 and 33.69. At tt code 40
read +0.100 mV. At ss_hot code 40, read after the step down from 48, gave -0.083 mV and code 41,
read after the step down from 42, gave -0.162 mV, so the later reading of the higher code lay lower.
The step from 48 had not yet settled.

Magic lists the extracted block's 370 parasitic capacitors in a different order in each extraction,
and ngspice's answer moves with that order: two clean-clone CI runs with the same circuits (commits
d77ff7d and fab6834) gave IRR 0.03 to 0.08 dB apart, and the codes at ff_hot changed between runs
(40 and 33, 41 and 34, 41 and 33). `weaver.fingers` now writes the merged netlist in a fixed order,
so two extractions of one layout give the same netlist byte for byte. The trim bench run by hand
with `signoff sim` on commit ffa4cdd, from its own extraction, gave the same codes as the CI run and
the same IRR figures to the last printed digit at all four corners.

## Crossed corners

Outside CI, `make crossed` runs each block's shortest bench and the conversion bench, on the
schematic, at the crossings that the locked corners leave out: ss at 1.98 V and -20 C, ff at 1.62 V
and 85 C, ff at 1.62 V and -20 C, ss at 1.62 V and 85 C with low R and C, and ff at 1.98 V and 85 C
with high R and C. Its run, made by hand on the circuits of commit 13a1916, found no block that
stopped working. With ML1 to ML4 as the schematic, conversion gain was lowest at ff, 1.62 V, 85 C
with 6.41 dB and at ss, 85 C with low R and C with 6.90 dB, against 6 dB. With the extracted block
and the benches' 50 kohm load, the conversion gain fails 6 dB at ff, 1.62 V, 85 C: a `signoff sim`
of the conversion bench there with low R and C, made by hand on commit 84f4be2 from a copy of
`benches/crossed.toml` that takes ML1 to ML4 from the extraction as `signoff/weaver.toml` does, gave
4.925 dB (6.399 dB with the schematic block, and 6.905 dB at the locked ff_hot corner as in CI).
These conversion runs took the 0.1 ns steps that the bench had then, which can move the gain by up
to 0.17 dB (Design failures, IF mixers and output). At every crossing the leak reached the first IF
within 0.03 degree and 0.003 dB of the signal's I/Q errors (rfblocks), the bias started within 0.96
us, the comparator gave the same answers to its test steps as at tt (errpath), and the LO2 phase
trim covered at least 7.9 degrees either way (lo2path). The IF mixers' LO2 slopes for the leak and
the signal differ most at ss, 1.98 V, -20 C (0.878 against 0.970).

## Run time

CPU time of the same run, from `python3 -m weaver.cpu --cores 8 build/signoff/weaver` (the step `make
cpu-record`), which sums the CPU time that each ngspice run prints or that a command bench records:

| Bench | Runs | CPU-minutes |
|---|---|---|
| calcurrent | 1 | 9.5 |
| conversion | 4 | 14.6 |
| flow | 1 | 3.4 |
| logic | 1 | 0.0 |
| mismatch | 20 | 54.3 |
| startup | 4 | 0.1 |
| trim | 4 | 275.6 |
| trimrange | 4 | 3.1 |
| fault answer_on_strobe_edge: logic | 1 | 0.0 |
| fault ml1_uncrossed: conversion | 4 | 14.6 |
| all | 44 | 375.2 |

signoff ran six benches at once on the 8 cores (`-j` of three quarters of `nproc`), and the trim
benches ran their further ngspice runs on the two cores kept back and on the cores that trim benches
lend once they start no more runs, so at most 8 ngspice runs were under way at once. The search took
209 to 234 CPU-seconds a simulated microsecond (209 at ss_cold, 218 at tt, 232 at ss_hot and 234 at
ff_hot). Each search simulates 12.65 us and took 44 to 49 CPU-minutes, and each trim bench 65 to 74
(74 at tt, with its 1.62 V runs). The whole of `.ci/run` took 63.5 minutes on 8 cores, within the
80 minutes allowed on the slower host. The same kind of machine has run slower: the runs of commits
dcf7a12 and f2af6d1, on the same circuits, took 86.7 and 97.5 minutes at 313 to 348 CPU-seconds a
simulated microsecond. The 40 minutes aimed at on the faster host (near 85) was not measured here.

## Tools

The sign-off is `signoff`, which must be installed (read `signoff help`). Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending`, which CI prints.

The runs also need ngspice 45 with its Icarus co-simulation library (ivlng), Icarus Verilog, the sky130A
kit under `$PDK_ROOT`, Magic and netgen (the layout and its checks), KLayout (the kit's DRC deck and
the layout figure), GNU make and Python 3 with NumPy. `scripts/setup` takes what is missing from
Debian and PyPI.

## Commands

On a fresh machine each of these two commands does all the set-up it needs:

| Command | What it does |
|---|---|
| `make trim` | The search on the whole chain at tt with ML1 to ML4 extracted, as in CI, printing the netlist of each block and the calibration cycle it has reached, then IRR measured from its codes and at mid-scale on every core. On a clean clone of commit 1d5b7c2 with an empty HOME it exited 0 after 70 minutes and 112 CPU-minutes on this host, with codes 39 and 32 and 46.63 dB |
| `make test` | The layout, the measurement tests, the logic test, then `signoff run` on each configuration in `signoff/`, the open items and the CPU record (67.4 minutes on 8 cores of the slower host) |

More runs are in the Makefile:

| Command | What it does |
|---|---|
| `make trim-minus3` | The trim bench at ss_hot with the LO1 phase error at -3 degrees |
| `make image-step` | One image run at 10 ps beside one at the trim bench's 20 ps, at ss_cold from codes 40 and 33, and an RF-off run that gives the RF-off partner's IRR beside the drift fit's |
| `make search-step` | At tt and ss_hot, the detector error of candidate search steps, with and without device bypass, against 10 ps steps |
| `make trim-sweep` | At tt and ss_hot, the comparator's flip code beside the best-IRR code, phase trim then gain trim |
| `make review-r6` | RF and IF mixers over 20 samples at ss_cold: leak against signal I/Q ratio, ML2 and ML3 against ML1 and ML4 |
| `make crossed` | Each block's shortest bench at the crossings of process, supply, temperature and passives that the locked corners leave out (`benches/crossed.toml`) |
| `make errpath`, `make rfblocks`, `make lo2path` | Block benches at tt |
| `make logic-copies` | The logic testbench on the RTL and on copies with the deliberate schedule slips of `tests/cases/`, each of which must fail it |
| `make flow` | The stock OpenROAD flow for sky130hd on the search logic, at its slow and fast corners with a 5 % derate, printing the routing violations and the worst setup and hold slack |
| `make layout`, `make picture` | The GDS of ML1 to ML4 and its figure |
| `make gmid` | gm/ID tables of the kit's devices into `build/gmid/` |
| `make cpu-record` | CPU time of each bench of the last signoff run |

## Contents

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block; `weaver_core.sp` joins them with the wire loads and the standard-cell drivers |
| `layout/` | The layout and extraction scripts of ML1 to ML4 and the script of its figure |
| `rtl/` | The trim search in SystemVerilog |
| `flow/` | The OpenROAD flow's design configuration and timing constraints for the search logic |
| `benches/` | ngspice testbenches, the d_cosim wrapper of the search and the bench includes |
| `weaver/` | Python: trim and sweep commands, the logic bench and the flow script, the measurements, the finger merge of the extraction, the gm/ID sweep, the CPU record |
| `signoff/` | The configurations, the locked limits and the open items |
| `tests/` | Measurement and logic tests, planted faults |
| `doc/` | Design review, design failures, the tester trim procedure and the layout figure |
