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
  rf_in --[off in cal]--+-> rf_mixer I --ii--+               allpass I <--+-- trim_dac phase
                        |                    |               allpass Q <--+-- trim_dac gain
                        +-> rf_mixer Q --iq--+                   |   |         ^
                                             v                   v   v         |
                                   if_quad: ML1 = I·I  ML2 = I·Q  ML3 = Q·I  ML4 = Q·Q
                                             |  b1      b2         b3         b4
                  +--------------------------+----------------------------------+
                  |                                                             |
  if_out: b4 - b1 -> RC low-pass 20 MHz -> IF amplifier -> if_p, if_n           |
                                                                                |
  err_mult theta (b4 - b1)(b2 - b3) -> err_lpf --+                              |
  err_mult Delta (b4 - b1)(b4 + b1) -> err_lpf --+-> comparator -> trim_sar ----+
                                                    (auto-zero)    (phase, then gain)
```

## Results

The table is the one that signoff writes for the run named below. Every figure comes from the
schematic (no block is drawn yet), simulated in ngspice with the kit's models, junction areas and
estimated wire loads.

RESULTS_TABLE

## Tools

The sign-off is `signoff`, which must be installed (read `signoff help`). Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending`, which CI prints.

The runs also need ngspice 45 with its Icarus co-simulation library (ivlng), Icarus Verilog, the sky130A
kit under `$PDK_ROOT`, GNU make and Python 3 with NumPy. `scripts/setup` takes what is missing from
Debian and PyPI.

## Commands

On a fresh machine each of these two commands does all the set-up it needs:

| Command | What it does |
|---|---|
| `make trim` | The search on the whole chain at tt: codes found, then IRR measured from them and at mid-scale |
| `make test` | The measurement tests, the logic test, then `signoff run` on each configuration in `signoff/`, then the open items |

More runs are in the Makefile: `make trim-minus3` (the LO1 phase error at -3 degrees),
`make phase-sweep` (comparator flip code beside the code of best 325 MHz rejection), `make errpath`,
`make rfblocks`, `make lo2path` (block benches at tt) and `make gmid` (gm/ID tables of the kit's
devices into `build/gmid/`).

## Contents

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block; `weaver_core.sp` joins them with the wire loads and the standard-cell drivers |
| `rtl/` | The trim search in SystemVerilog |
| `benches/` | ngspice testbenches, the d_cosim wrapper of the search and the bench includes |
| `weaver/` | Python: trim and sweep commands, the measurements, the gm/ID sweep |
| `signoff/` | The configuration, the locked limits and the open items |
| `tests/` | Measurement and logic tests, planted faults |
| `doc/` | Design review and design failures |
