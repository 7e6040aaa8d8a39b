# piaffe-weaver

A self-trimmed Weaver image-reject downconverter, a hard macro on SKY130 at 1.8 V (1.62 to 1.98 V,
-20 to 85 C). It converts a 435 MHz tone to a 5 MHz IF through two quadrature mixing stages (LO1 at
380 MHz, LO2 at 50 MHz) and cancels the image at 325 MHz in the difference of the I·I and Q·Q products.
Image rejection of at least 40 dB comes from one production trim. With the RF port off, the
single-balanced RF mixers leak LO1, the four IF mixers turn that leak into the products b1 to b4, and
two error multipliers with a 3 MHz low-pass give V_theta = LPF((b4 - b1)(b2 - b3)) and
V_Delta = LPF(b4² - b1²) without any test tone. A comparator and a successive-approximation search set
two 6-bit current DACs that tune the LO2 all-pass stages, phase first and gain second. The tester reads
the codes and returns them on static pins.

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
of ML1 to ML4 from a 55 MHz first IF to 5 MHz with equal inputs, at most 0.1 degree. The extraction
gives 0.035 degree at tt (0.21 degree at 330 and 430 MHz, 0.018 dB of gain spread), where the
schematic gives zero. Every bench of `signoff/weaver.toml` simulates the extracted block.

## Results

The table is the `table.md` that `signoff run signoff/weaver.toml` wrote in `make test`, run by
`.ci/run` with an empty HOME in a clean clone of commit 8c0350b on 2026-12-20. Every figure comes
from the schematic (no block is drawn yet), simulated in ngspice with the kit's models, junction
areas and estimated wire loads. Rows that are missed or not measured stand in `signoff/pending`
with their reasons, and the verdict of that run was SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IRR after the on-chip search, every corner, ML1 to ML4 extracted | at least 40 | 38.948 | dB | ss_hot | 38.948 | 44.354 | missed on the schematic |
| IRR after the on-chip search, typical | at least 40 | 44.15 | dB | tt | 44.15 | 44.15 | met on the schematic |
| IRR at mid-scale codes, printed | no limit | 31.128 | dB | tt | 30.204 | 31.311 | measured on the schematic (stretch) |
| IRR after trim, stretch goal | at least 50 | 44.15 | dB | tt | 44.15 | 44.15 | missed on the schematic (stretch) |
| IRR loss at 1.62 V with codes found at 1.8 V | at most 3 | -1.258 | dB | tt | -1.258 | -1.258 | met on the schematic (stretch) |
| most negative I/Q phase change | at most -5 | -5.386 | deg | ss_hot vdd=1.62 | -7.9145 | -5.386 | met on the schematic |
| most positive I/Q phase change | at least 5 | 5.5424 | deg | ss_hot vdd=1.62 | 5.5424 | 8.1493 | met on the schematic |
| most negative I/Q gain change | at most -0.8 | -0.8347 | dB | ss_cold vdd=1.62 | -2.2344 | -0.8347 | met on the schematic |
| most positive I/Q gain change | at least 0.8 | 0.8055 | dB | ss_cold vdd=1.62 | 0.8055 | 2.1567 | met on the schematic |
| error-path offset sigma, phase | at most 0.25 |  | deg |  |  |  | not measured |
| error-path offset sigma, gain | at most 0.05 | 0.37399 | dB | ss_cold, sigma of 20 samples | 0.37399 | 0.37399 | missed on the schematic |
| share of dies with IRR of 40 dB or more after trim, in the model | at least 0.95 |  |  |  |  |  | not measured |
| model IRR less transistor IRR, untrimmed | at least -3, at most 3 |  | dB |  |  |  | not measured |
| model IRR less transistor IRR, trimmed | at least -3, at most 3 |  | dB |  |  |  | not measured |
| RF port to IF output, 435 MHz to 5 MHz | at least 6 | 8.086 | dB | ff_hot | 8.086 | 14.255 | met on the schematic |
| supply current in calibration mode | at most 10 | 6.0957 | mA | tt | 6.0957 | 6.0957 | met on the schematic |
| supply ramp from zero to bias within 2% of final | at most 10 | 0.98557 | us | ss_cold | 0.94595 | 0.98557 | met on the schematic |
| self-checking search bench, failed checks | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations of the search logic | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |

The trim codes of that run were 41 and 33 at tt, 41 and 34 at ss_cold, 42 and 33 at ss_hot and 43
and 34 at ff_hot. The error-path offset rows are missed by far (0.37 dB of sigma over 20 samples,
and 1.25 degree over the 17 samples whose phase null lies within the bench's 4 degrees), and
`doc/failures.rst` gives the cause.

## Run time

CPU time of the same run, from `make cpu-record`, which sums the CPU time that each run of ngspice
prints at its end (for the trim command, that of all its ngspice runs):

| Bench | Runs | CPU-minutes |
|---|---|---|
| trim | 4 | 46.1 (11.1 to 12.1 a corner) |
| mismatch | 20 | 32.4 |
| calcurrent | 1 | 1.9 |
| conversion | 4 | 1.4 |
| trimrange | 4 | 1.2 |
| startup | 4 | 0.0 |
| fault ml1_uncrossed (conversion) | 4 | 1.3 |
| all runs | 41 | 84.2 |

The whole of `.ci/run` took 13 minutes on 8 cores and 85 CPU-minutes, as its closing `times` line
printed. CPU time grows when the machine is busy: in an earlier run beside another trim search,
the trim bench took 12.7 to 14.0 CPU-minutes a corner.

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
| `make trim` | The search on the whole chain at tt: codes found, then IRR measured from them and at mid-scale (15 minutes, one core) |
| `make test` | The measurement tests, the logic test, then `signoff run` on each configuration in `signoff/`, the open items and the CPU record (13 minutes on 8 cores) |

More runs are in the Makefile:

| Command | What it does |
|---|---|
| `make trim-minus3` | The trim bench at ss_hot with the LO1 phase error at -3 degrees |
| `make trim-sweep` | At tt and ss_hot, the comparator's flip code beside the best-IRR code, phase trim then gain trim |
| `make review-r6` | RF and IF mixers over 20 samples at ss_cold: leak against signal I/Q ratio, ML2 and ML3 against ML1 and ML4 |
| `make crossed` | Each block's shortest bench at the crossings of process, supply, temperature and passives that the locked corners leave out (`benches/crossed.toml`) |
| `make errpath`, `make rfblocks`, `make lo2path` | Block benches at tt |
| `make layout`, `make picture` | The GDS of ML1 to ML4 and its figure |
| `make gmid` | gm/ID tables of the kit's devices into `build/gmid/` |
| `make cpu-record` | CPU time of each bench of the last signoff run |

## Contents

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block; `weaver_core.sp` joins them with the wire loads and the standard-cell drivers |
| `layout/` | The layout script of ML1 to ML4 and the script of its figure |
| `rtl/` | The trim search in SystemVerilog |
| `benches/` | ngspice testbenches, the d_cosim wrapper of the search and the bench includes |
| `weaver/` | Python: trim and sweep commands, the measurements, the gm/ID sweep, the CPU record |
| `signoff/` | The configurations, the locked limits and the open items |
| `tests/` | Measurement and logic tests, planted faults |
| `doc/` | Design review, design failures and the layout figure |
