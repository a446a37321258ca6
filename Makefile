# ORTAB build, characterisation and checks

ROOT    := $(abspath .)
BUILD   := $(ROOT)/build
PYTHON  ?= python3
MODELS  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
OSDI    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
CORNERS := tt ss ff

.PHONY: all netlists check-netlists layout char test kit-rules flow pending signoff agreement check run crossings plots model-params records clean

all: logic netlists layout

include rtl/Makefile

# Regular netlists typed out by their scripts
netlists: cells/ortab_rchain.spice cells/ortab_ptatsel.spice

cells/ortab_rchain.spice: cells/ortab_rchain.py
	$(PYTHON) cells/ortab_rchain.py

cells/ortab_ptatsel.spice: cells/ortab_ptatsel.py
	$(PYTHON) cells/ortab_ptatsel.py

check-netlists:
	$(PYTHON) cells/ortab_rchain.py
	$(PYTHON) cells/ortab_ptatsel.py
	git diff --exit-code -- cells/ortab_rchain.spice cells/ortab_ptatsel.spice

# The core's layout, drawn by its script with the kit's PCells
PYTHON_EXE ?= $(error PYTHON_EXE must name a Python that has the klayout module)
layout: build/layout/ortab_core.gds

build/layout/ortab_core.gds: layout/ortab_core.py cells/ortab_core.spice
	$(PYTHON_EXE) layout/ortab_core.py

# DTMOST characterisation at tt, ss and ff, then its extraction
char: $(CORNERS:%=$(BUILD)/char/%/dtmost_iv.txt)
	$(PYTHON) char/dtmost_extract.py $(foreach c,$(CORNERS),$(c)=$(BUILD)/char/$(c)/dtmost_iv.txt) \
		| tee $(BUILD)/char/report.txt

$(BUILD)/char/%/dtmost_iv.txt: char/dtmost.sp
	rm -rf $(BUILD)/char/$*
	mkdir -p $(BUILD)/char/$*
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi $(OSDI)/psp103.osdi\nosdi $(OSDI)/r3_cmc.osdi\n' \
		> $(BUILD)/char/$*/.spiceinit
	echo ".lib $(MODELS)/cornerMOSlv.lib mos_$*" > $(BUILD)/char/$*/corner.spice
	cd $(BUILD)/char/$* && ngspice -b $(ROOT)/char/dtmost.sp > ngspice.log 2>&1 \
		|| { tail -20 ngspice.log; exit 1; }
	@! grep -iE '^(error|fatal)' $(BUILD)/char/$*/ngspice.log
	test -s $@

# Unit tests of the project's own measurements and scripts
test: logic
	$(PYTHON) -m pytest -v tests

# LU.b and wide-metal spacing on the core's layout, measured by the project's own script
kit-rules: layout
	$(PYTHON_EXE) layout/kit_rules.py $(BUILD)/layout/ortab_core.gds ortab_core

# The sign-off of every configuration in signoff/
signoff: all
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

# The logic through the kit's OpenROAD flow, into build/flow
flow:
	$(PYTHON) flow/run_flow.py

# Items not met or not built yet
pending:
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

# Seeds 1 to 5 of cal and whole at tt: same die, and the codes that each lands on
agreement:
	$(PYTHON) benches/agreement.py build/signoff/ortab/spec

# Everything that CI runs
check: all check-netlists char test kit-rules pending signoff agreement

# Steps of make check by name, for CI's CPU table (.ci/cputime.py)
all check-netlists: export CPU_STEP = build
char: export CPU_STEP = char
test: export CPU_STEP = pytest
kit-rules: export CPU_STEP = kit-rules
signoff: export CPU_STEP = signoff
agreement: export CPU_STEP = agreement

# Each block's shortest bench at the crossings of the ranges, outside CI: doc/crossings.md.
# A miss there does not stop the target, so that the page lists it
crossings:
	mkdir -p $(BUILD)
	date +%s > $(BUILD)/crossings.start
	-signoff run crossings/ortab_crossings.toml -j 3
	-signoff sim crossings/ortab_crossings.toml margins --schematic -j 2
	date +%s > $(BUILD)/crossings.end
	$(PYTHON) crossings/report.py

# The logic with the model over 1000 dies at each of CI's corners, outside CI: doc/records.md.
# It takes its sigmas from the last sign-off run and make crossings, and each corner's model
# parameters from the model bench; the histograms need a PYTHON with matplotlib
RECORDS_VALUES    ?= build/signoff/ortab/spec/values.csv
RECORDS_CROSSINGS ?= build/signoff/ortab_crossings/spec/values.csv
records:
	$(PYTHON) benches/records.py --seeds 1000 --values $(RECORDS_VALUES) --crossings $(RECORDS_CROSSINGS) \
		tt ss_cold ff_hot

# The nominal die at typical from its supply ramp, with its progress read from the run's log as it
# comes, since signoff sim prints a command bench's output only at the end
RUN_FOLDER := build/signoff/ortab.sim.whole/spec/whole/tt
run: all
	@rm -rf $(RUN_FOLDER)
	@mkdir -p $(BUILD)
	@echo "signoff sim signoff/ortab.toml whole --corner tt --samples 0, the nominal die from its supply ramp"
	@signoff sim signoff/ortab.toml whole --corner tt --samples 0 > $(BUILD)/run.log 2>&1 & \
	signoff=$$!; \
	tail -F -s 1 --pid=$$signoff $(RUN_FOLDER)/command.log 2> /dev/null; \
	wait $$signoff; status=$$?; \
	cat $(BUILD)/run.log; \
	exit $$status

# Datasheet curves from the last signoff run (make check or signoff run), with matplotlib in a
# venv of their own; the layout plot runs under KLayout's Python
PLOT_VENV := $(BUILD)/plot-venv
plots:
	test -x $(PLOT_VENV)/bin/python || { $(PYTHON) -m venv $(PLOT_VENV) && \
		$(PLOT_VENV)/bin/pip install --quiet "numpy>=1.24" "matplotlib>=3.7"; }
	$(PLOT_VENV)/bin/python doc/plot_curves.py
	$(PLOT_VENV)/bin/python doc/plot_whole.py
	$(PYTHON_EXE) doc/plot_layout.py

clean:
	rm -rf $(BUILD)
