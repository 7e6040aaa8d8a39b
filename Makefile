PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF ?= signoff
CONFIG := signoff/weaver.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_hot
CROSSED := ss_cold_1v98,ff_hot_1v62,ff_cold_1v62,ss_hot_low_rc,ff_hot_high_rc
RTL := rtl/trim_sar.sv
SENSE := -Ptrim_cosim.PHASE_KEEP=1 -Ptrim_cosim.GAIN_KEEP=1

# CORES
# signoff runs at most JOBS benches at once, and a command bench's first ngspice run takes its own
# job. Its further runs at the same time (the trim bench's IRR runs) share the SPARE slots, file locks
# under build/cores, so no more simulators run than the machine has cores.
CORES := $(shell nproc)
SPARE := $(shell expr $(CORES) / 4)
JOBS := $(shell expr $(CORES) - $(SPARE))
export WEAVER_CORE_POOL := $(CURDIR)/build/cores
export WEAVER_SPARE_CORES := $(SPARE)

.PHONY: all setup build rtl gmid layout picture test test-measure test-logic signoff trim trim-minus3 trim-sweep image-step search-step \
        errpath rfblocks lo2path review-r6 crossed cpu-record flow logic-copies clean

all: build

# BUILD
setup:
	bash scripts/setup

build: setup rtl gmid layout

rtl: build/rtl/trim_cosim.vvp build/rtl/tb_trim_sar.vvp

build/rtl/trim_cosim.vvp: $(RTL) benches/trim_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 $(SENSE) -s trim_cosim -o $@ $^

build/rtl/tb_trim_sar.vvp: $(RTL) tests/rtl/tb_trim_sar.sv
	mkdir -p $(@D)
	iverilog -g2012 -s tb_trim_sar -o $@ $^

layout: build/layout/ml_quad.gds build/extracted/ml_quad_merged.spice

# Magic keeps going after a Tcl error in batch mode, so the GDS is removed first and must reappear.
build/layout/ml_quad.gds: layout/ml_quad.tcl cells/ml_quad.sp
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) layout/ml_quad.tcl </dev/null >build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@test -s $@ || (tail -20 build/layout.log; echo "the layout script wrote no $@"; exit 1)

# The benches simulate one instance for each transistor's fingers, which cuts the block's device count
# from 172 to 56. signoff matches this netlist against the schematic.
build/extracted/ml_quad_merged.spice: build/layout/ml_quad.gds layout/extract.tcl weaver/fingers.py
	rm -f build/extracted/ml_quad_magic.spice
	$(MAGIC) layout/extract.tcl </dev/null >build/extract.log 2>&1 || (tail -20 build/extract.log; exit 1)
	@test -s build/extracted/ml_quad_magic.spice || (tail -20 build/extract.log; echo "the extraction wrote no netlist"; exit 1)
	$(PYTHON) -m weaver.fingers build/extracted/ml_quad_magic.spice $@

picture: doc/ml_quad.png

doc/ml_quad.png: build/layout/ml_quad.gds layout/picture.py
	GDS=$< PNG=$@ klayout -zz -r layout/picture.py

gmid: $(foreach corner,$(CORNERS),build/gmid/$(corner)/nfet_01v8_l0.15.csv)

build/gmid/%/nfet_01v8_l0.15.csv: sizing/gmid.sp weaver/gmid.py
	$(PYTHON) -m weaver.gmid sweep --corner $*

# TESTS
test: build test-measure test-logic signoff cpu-record

test-measure:
	$(PYTHON) -m unittest discover -s tests -t . -p 'test_*.py'

test-logic: build/rtl/tb_trim_sar.vvp
	vvp -n $<

signoff: rtl
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

cpu-record:
	$(PYTHON) -m weaver.cpu --cores $(CORES) build/signoff/weaver

# RUNS
# The main job runs the trim command itself, because signoff sim would also judge the model rows
# that share its bench and exit 2 while the model is not built. Like CI, it simulates the extracted
# ML1 to ML4.
trim: setup rtl layout
	WEAVER_SPARE_CORES=$(shell expr $(CORES) - 1) $(PYTHON) -m weaver.trim

trim-minus3: rtl
	$(SIGNOFF) sim $(CONFIG) trim_minus3 --corner ss_hot -j $(JOBS)

trim-sweep: rtl
	$(SIGNOFF) sim $(CONFIG) trim_sweep --corner tt,ss_hot -j $(JOBS)

# One image run at 10 ps beside one at the trim bench's 20 ps, from the codes that the search found at
# ss_cold, each with the IRR that it gives, and an RF-off run that gives the IRR of the RF-off partner
# beside that of the drift fit.
image-step: build/extracted/ml_quad_merged.spice
	$(SIGNOFF) sim $(CONFIG) image_step --corner ss_cold -j $(JOBS) --out build/image_step

# Detector error of the search's time step against 10 ps steps, at tt and ss_hot.
search-step: rtl layout
	$(SIGNOFF) sim $(CONFIG) search_step --corner tt,ss_hot -j $(JOBS) --out build/search_step

# The stock OpenROAD flow on the search logic, at the slow and fast corners (build/flow/).
flow:
	$(PYTHON) -m weaver.flow

errpath:
	$(SIGNOFF) sim $(CONFIG) errpath --corner tt -j $(JOBS)

# The block bench probes the IF mixers' devices by name, so it runs on the schematic.
rfblocks:
	$(SIGNOFF) sim $(CONFIG) rfblocks --corner tt --schematic -j 1

lo2path:
	$(SIGNOFF) sim $(CONFIG) lo2path --corner tt -j $(JOBS)

# RF mixers and IF mixers at 20 samples: I/Q ratio of the leak against the signal, ML2 and ML3 against
# ML1 and ML4. signoff prints the spread of each figure.
review-r6:
	$(SIGNOFF) sim $(CONFIG) review_r6 --corner ss_cold --samples 20 -j $(JOBS) --out build/review_r6

# Each block's shortest bench at the crossings of process, supply, temperature and passives that the
# locked corners leave out.
crossed: rtl
	$(SIGNOFF) sim benches/crossed.toml rfblocks lo2path errpath startup conversion --corner $(CROSSED) -j $(JOBS) --out build/crossed

# The logic testbench against copies of the search in build/logic_copies/, the RTL as it is and each
# deliberate schedule slip of tests/cases/. The unchanged copy must give no failures and each
# slipped one some. A patch that does not apply, a failed build or a log without its count fails.
logic-copies:
	@status=0; \
	for copy in unchanged cal_done_at_e26 strobe_half_cycle_late; do \
	  folder=build/logic_copies/$$copy; rm -rf $$folder; mkdir -p $$folder; \
	  if [ $$copy = unchanged ]; then cp $(RTL) $$folder/trim_sar.sv; \
	  elif ! patch -s -F 0 -o $$folder/trim_sar.sv $(RTL) tests/cases/$$copy.patch >$$folder/patch.log 2>&1 \
	       || cmp -s $(RTL) $$folder/trim_sar.sv; then \
	    echo "$$copy: tests/cases/$$copy.patch does not apply to a copy of $(RTL), or changes nothing"; cat $$folder/patch.log; status=1; continue; fi; \
	  if ! iverilog -g2012 -s tb_trim_sar -o $$folder/tb_trim_sar.vvp $$folder/trim_sar.sv tests/rtl/tb_trim_sar.sv \
	       >$$folder/build.log 2>&1; then \
	    echo "$$copy: the testbench does not build"; status=1; continue; fi; \
	  vvp -n $$folder/tb_trim_sar.vvp >$$folder/testbench.log 2>&1; \
	  count=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $$folder/testbench.log); \
	  unknowns=$$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$$/\1/p' $$folder/testbench.log); \
	  if [ $$(grep -c '^failures = ' $$folder/testbench.log) -ne 1 ] || [ -z "$$count" ]; then \
	    echo "$$copy: the testbench gave no failure count"; status=1; continue; fi; \
	  echo "$$copy: failures = $$count, reset_unknowns = $$unknowns"; \
	  grep -m 3 '^FAIL' $$folder/testbench.log; \
	  if [ $$copy = unchanged ]; then [ "$$count" -eq 0 ] && [ "$$unknowns" = 0 ] || status=1; \
	  else [ "$$count" -gt 0 ] || status=1; fi; \
	done; exit $$status

clean:
	rm -rf build spec
