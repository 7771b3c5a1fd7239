KIT ?= sky130
BUILD := build/$(KIT)
PYTHON ?= python3
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

SHELL := bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:

KITS := sky130
ifeq ($(filter $(KIT),$(KITS)),)
$(error KIT=$(KIT) is not built yet (kits with a layout: $(KITS)))
endif

# testbenches with a code pattern from madpas/benches/NAME.py
BENCHES := delta settle noise power
PATTERNS := delta settle power

.PHONY: all setup render layout netlist benches checks extracted-check oxide-check ratio-check signoff picture test study thd-reference thd-gate trnoise-cell clean

all: signoff

# Install the package when it or a module it needs cannot be imported. The import
# runs from / so that this folder is not on the path. An install that belongs to
# another checkout is kept, because the fault builds run make in copies of the
# tree and must not reinstall the package while signoff runs.
setup:
	@cd / && $(PYTHON) -c 'import madpas, numpy, scipy, jinja2, spicelib, matplotlib, pytest, klayout.db' 2>/dev/null \
		|| $(PYTHON) -m pip install -e $(CURDIR)
	mkdir -p $(HOME)/.xschem

# schematics and layout parameters from params/$(KIT).toml
render: setup
	$(PYTHON) -m madpas render --kit $(KIT)

# xschem needs $(HOME)/.xschem, or some runs exit 1 and write no netlist
netlist: render
	mkdir -p $(BUILD) $(HOME)/.xschem
	xschem -q -x -n -s --rcfile xschem/$(KIT)/xschemrc -o $(BUILD) -N madpas_dac2c.spice xschem/$(KIT)/madpas_dac2c.sch
	grep -q '^\.subckt madpas_dac2c ' $(BUILD)/madpas_dac2c.spice

layout: render
	mkdir -p $(BUILD)
	cd layout/$(KIT) && magic -dnull -noconsole -rcfile $(MAGIC_RC) madpas_dac2c.tcl < /dev/null > $(CURDIR)/$(BUILD)/layout.log 2>&1 \
		|| { tail -n 30 $(CURDIR)/$(BUILD)/layout.log; exit 1; }
	grep -E '^(SIZE|DRCCOUNT|DRC:|LAYOUT)' $(BUILD)/layout.log
	grep -q '^LAYOUT DONE' $(BUILD)/layout.log
	test -s $(BUILD)/madpas_dac2c.gds

benches: render
	mkdir -p build/benches $(HOME)/.xschem
	for bench in $(BENCHES); do \
		xschem -q -x -n -s --rcfile xschem/$(KIT)/xschemrc --tcl 'set top_is_subckt 0' -o build/benches -N $$bench.sp xschem/benches/$$bench.sch || exit 1; \
		grep -q '^\.end$$' build/benches/$$bench.sp || { echo "no netlist for bench $$bench"; exit 1; }; \
	done
	$(if $(PATTERNS),$(PYTHON) -m madpas.benches.patterns build/benches $(PATTERNS))

# own checks on the built cell
EXTRACTED := build/extracted/madpas_dac2c.spice
PENDING := signoff/pending
PENDING_EXTRACTED := madpas:check:delta_extracted_$(KIT)
# the reader's nominal linear load on out, which the load dummy on top_a matches
# (cap_mim_m3_1, 1.075 um, 3.0 fF at tt)
OUT_LOAD := 3.0f
checks: layout
	$(PYTHON) layout/$(KIT)/guard_ring.py $(BUILD)/madpas_dac2c.gds madpas_dac2c
	signoff extract signoff/dac2c_$(KIT).toml
	$(MAKE) --no-print-directory extracted-check

# Sets listed=1 when the pending row $(1) stands. A row with its key and no reason
# fails as garbled, because the grep for key and reason would read it as not listed.
pending_row = test -r $(PENDING) || { echo "cannot read $(PENDING)"; exit 1; }; \
	if grep -Eq '^$(1)[[:space:]]*$$' $(PENDING); then echo "garbled row in $(PENDING): $(1) gives no reason"; exit 1; fi; \
	listed=0; grep -q '^$(1)[[:space:]]' $(PENDING) && listed=1

# The pending row stands for Cc alone (exit 3 of extracted.py). A delta over
# its limit (exit 1) or a netlist that cannot be read fails, listed or not.
extracted-check:
	$(call pending_row,$(PENDING_EXTRACTED)); \
	status=0; $(PYTHON) -m madpas.benches.extracted $(EXTRACTED) --out-load $(OUT_LOAD) || status=$$?; \
	case $$status,$$listed in \
	0,0) ;; \
	0,1) echo "nothing fails under $(PENDING_EXTRACTED): remove the row"; exit 1 ;; \
	3,1) echo "open: Cc over its budget, $(PENDING_EXTRACTED) is pending" ;; \
	3,0) echo "Cc over its budget and $(PENDING_EXTRACTED) is not pending"; exit 1 ;; \
	*) echo "extracted check failed (exit $$status)"; exit 1 ;; \
	esac

signoff: layout netlist benches checks
	$(PYTHON) -m madpas signoff --kit $(KIT) 2>&1 | tee build/signoff-$(KIT).txt
	$(MAKE) --no-print-directory oxide-check
	$(MAKE) --no-print-directory ratio-check

# settle runs of the last sign-off and the corners they were run at
LIMITS_FILE := signoff/dac2c_$(KIT).limits.toml
SETTLE_RUNS := build/signoff/dac2c_$(KIT)/spec/settle

# Gate-oxide voltage of every switch from the settle bench's runs, which signoff does not
# judge. A miss stays open only while its pending row stands; an unreadable run fails.
PENDING_OXIDE := madpas:study:switches_$(KIT)
oxide-check:
	$(call pending_row,$(PENDING_OXIDE)); \
	status=0; $(PYTHON) -m madpas.benches.oxide check --limits $(LIMITS_FILE) --runs $(SETTLE_RUNS) || status=$$?; \
	case $$status,$$listed in \
	0,0) ;; \
	0,1) echo "nothing fails under $(PENDING_OXIDE): remove the row"; exit 1 ;; \
	1,1) echo "open: a gate-oxide voltage over its rating, $(PENDING_OXIDE) is pending" ;; \
	1,0) echo "a gate-oxide voltage over its rating and $(PENDING_OXIDE) is not pending"; exit 1 ;; \
	*) echo "oxide check failed (exit $$status)"; exit 1 ;; \
	esac

# t_phase / tau of every switch class from the same runs, which signoff does not judge
# either. The cell meets it, so no pending row covers a miss.
ratio-check:
	status=0; $(PYTHON) -m madpas.benches.ratio check --limits $(LIMITS_FILE) --runs $(SETTLE_RUNS) || status=$$?; \
	test $$status = 0 || { echo "ratio check failed (exit $$status)"; exit 1; }

# Transistor-level reference of the thd bench, outside CI (about 2 core-hours a corner):
# make thd-reference CORNER=tt JOBS=4
CORNER ?= tt
JOBS ?= 2
THD_SIM := build/signoff/dac2c_$(KIT).sim.thd
THD_RUN := $(THD_SIM)/spec/thd/$(CORNER)
THD_REFERENCE := build/thd-reference/$(CORNER)
# signoff sim exits 1 when a run fails and also when the row only misses, so after exit 1
# the bench's own log decides. The folder is emptied first, because signoff can stop
# before it empties it and leave an earlier corner's log there.
thd-reference: layout netlist
	rm -rf $(THD_SIM)
	status=0; signoff sim signoff/dac2c_$(KIT).toml thd --corner $(CORNER) || status=$$?; \
	case $$status in \
	0|1) ;; \
	*) echo "signoff sim failed (exit $$status) at $(CORNER)"; exit 1 ;; \
	esac
	grep -q '^thd_db = ' $(THD_RUN)/command.log || { echo "the thd bench gave no figures at $(CORNER)"; exit 1; }
	rm -rf $(THD_REFERENCE) && mkdir -p $(THD_REFERENCE) && cp -r $(THD_RUN) $(THD_REFERENCE)/bench
	$(PYTHON) -m madpas.benches.thd_reference $(THD_REFERENCE)/bench --kit $(KIT) --jobs $(JOBS) --out $(THD_REFERENCE)

# The thd bench's map and loop with the reader's W 1 / L 0.5 um gate alone on out, and the
# capacitance swing of that gate and of the swinging load, outside CI (about 90 s a corner at tt and ff):
# make thd-gate GATE_CORNERS="tt ff". It reads the thd bench's header and netlist of the last make.
GATE_CORNERS ?= tt ff
thd-gate:
	for corner in $(GATE_CORNERS); do \
		run=$(CURDIR)/build/signoff/dac2c_$(KIT)/spec/thd/$$corner; folder=$(CURDIR)/build/thd-gate/$$corner; \
		test -s $$run/header.spice && test -s $$run/cells.spice || { echo "no thd bench run at $$corner in $$run"; exit 1; }; \
		vdd=$$(sed -n 's/^\.param vdd=//p' $$run/header.spice); \
		test -n "$$vdd" || { echo "no vdd in $$run/header.spice"; exit 1; }; \
		rm -rf $$folder && mkdir -p $$folder; \
		echo "corner = $$corner"; \
		SIGNOFF_DIR=$$folder SIGNOFF_HEADER=$$run/header.spice SIGNOFF_NETLIST=$$run/cells.spice SIGNOFF_VDD=$$vdd \
			$(PYTHON) -m madpas.benches.thd --kit $(KIT) --load gate | tee $$folder/figures.txt; \
	done

# trnoise sizing on the cell's share state, outside CI (about 19 minutes of one core a
# corner); it reads the noise bench's run of the last make
trnoise-cell:
	$(PYTHON) -m madpas.benches.trnoise --cell $(EXTRACTED) --header build/signoff/dac2c_$(KIT)/spec/noise/$(CORNER)/run.sp --folder build/trnoise/$(CORNER)

# picture of the switch block for doc/design.rst, outside CI
picture: layout
	box=$$(sed -n 's/^SWITCH BOX //p' $(BUILD)/layout.log); test -n "$$box" || { echo "no SWITCH BOX line in $(BUILD)/layout.log"; exit 1; }; \
	$(PYTHON) layout/$(KIT)/picture.py $(BUILD)/madpas_dac2c.gds doc/switch_block_$(KIT).png "$$box"

test: setup
	$(PYTHON) -m pytest -q tests

study:
	$(MAKE) -C study/$(KIT)

clean:
	rm -rf build
