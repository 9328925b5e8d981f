# ------------------------------------------------------------------------------
# Makefile -- wavrail build, benches and sign-off
# ------------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export TMPDIR   := /tmp

CONFIG  := signoff/wavrail.toml
TYP     := tt_1v20_27
BENCHES := accuracy offset loadreg psrr stability iq rangestep startup system ota divider typ
SAMPLES ?= 30

# VIEW=extracted (the default) simulates the drawn core as Magic extracts it;
# VIEW=schematic simulates its schematic instead.
VIEW    ?= extracted
SIMVIEW := $(if $(filter schematic,$(VIEW)),--schematic,)

.DELETE_ON_ERROR:
.PHONY: all ctrl typ corners mc review crossings margins operating-points test clean \
        core drc lvs pex rules rules-test layout-png datasheet

all: ctrl

# ------------------------------------------------------------------------------
# Control decoder, synthesised to kit cells
# ------------------------------------------------------------------------------

ctrl: build/spice/wr_ctrl.spice

# One Yosys run writes the gate netlist and, by write_spice, the subcircuit.
build/rtl/wr_ctrl.v build/spice/wr_ctrl.spice &: rtl/wr_ctrl.sv scripts/synth_ctrl.tcl scripts/wr_ctrl_pins.sv
	yosys -q -c scripts/synth_ctrl.tcl

# ------------------------------------------------------------------------------
# Control logic benches
# ------------------------------------------------------------------------------

.PHONY: logic

# The testbench and the reset test of wr_ctrl in Icarus, on the RTL and on the
# gate netlist, as the logic bench of the sign-off runs them.
logic: ctrl
	sh benches/rtl/logic.sh

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# make typ runs the five levels in both ranges; LEVEL, RANGE and ILOAD pick one
# operating point instead (make typ LEVEL=3 RANGE=heavy ILOAD=10m).
typ: ctrl core
ifeq ($(LEVEL)$(RANGE)$(ILOAD),)
	signoff sim $(CONFIG) accuracy --corner $(TYP) --samples 0 $(SIMVIEW)
else
	signoff sim $(CONFIG) typ --corner $(TYP) --samples 0 $(SIMVIEW) --at level=$(or $(LEVEL),0) \
	  --at heavy=$(if $(filter heavy,$(RANGE)),1,0) --at iload=$(or $(ILOAD),0)
endif

corners: ctrl core
	@set -e; for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --samples 0 $(SIMVIEW); \
	done

# The fixed-seed mismatch run of the accuracy row; SEED picks another draw.
mc: ctrl core
	signoff sim $(CONFIG) accuracy --samples $(SAMPLES) $(SIMVIEW) $(if $(SEED),--seed $(SEED))

# Block runs of the design review: amplifier gain and supply sensitivity, and
# the divider's tap ratios at each corner and over 30 mismatch samples.
review: ctrl core
	signoff sim $(CONFIG) ota divider --samples 0
	signoff sim $(CONFIG) divider --corner $(TYP) --samples 30

# ------------------------------------------------------------------------------
# Crossings, outside CI
# ------------------------------------------------------------------------------

# Each block's shortest bench runs once at each crossing of crossings/wavrail.toml,
# two ngspice at a time, with the start-up transient last because it is the
# longest. margins runs psrr and stability at the four sign-off corners.
CROSSINGS        := crossings/wavrail.toml
CROSSING_BENCHES := ota divider loadreg accuracy offset psrr heavyiq stability startup
MARGIN_BENCHES   := psrr stability
RUNS             := build/signoff/crossings

crossings: ctrl core
	@set -e; for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CROSSINGS) $$bench --samples 0 -j 2 --out $(RUNS)/$$bench; \
	done
	@$(MAKE) --no-print-directory operating-points BENCHES_RUN="$(CROSSING_BENCHES)" FOLDER=$(RUNS)
	$(PYTHON_EXE) scripts/crossings_doc.py

margins: ctrl core
	@set -e; for bench in $(MARGIN_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --samples 0 -j 2 --out $(RUNS)/signoff_$$bench; \
	done
	@$(MAKE) --no-print-directory operating-points BENCHES_RUN="$(addprefix signoff_,$(MARGIN_BENCHES))" FOLDER=$(RUNS)

# A failed operating point falls back to a transient one without an error, so
# every log is searched for the fallback. A deck started with uic has no
# operating point. Seconds run from the deck's writing to the log's last line.
FALLBACK := source stepping failed|transient op|transient operating point

operating-points:
	@for bench in $(BENCHES_RUN); do \
	  for run in $(FOLDER)/$$bench/spec/*/*/; do \
	    corner=$$(basename $$run); \
	    seconds=$$(( $$(stat -c %Y $$run/run.log) - $$(stat -c %Y $$run/run.sp) )); \
	    gmin=$$(grep -c 'Starting dynamic gmin' $$run/run.log || true); \
	    fallback=$$(grep -c 'Transient op started' $$run/run.log || true); \
	    if grep -Eiq '$(FALLBACK)' $$run/run.log; then state=fallback; \
	    elif grep -q "skipped by 'uic'" $$run/run.log; then state=uic; \
	    else state=converged; fi; \
	    printf '%-18s %-16s %5s s  operating points %-9s  gmin stepping %2s  transient fallback %s\n' \
	      $$bench $$corner $$seconds $$state $$gmin $$fallback; \
	  done; \
	done

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
DRC_DECK   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
NETGEN_SET := $(CURDIR)/layout/lvs_setup.tcl
CORE_GDS   := build/layout/wr_core.gds
CORE_SPICE := spice/wr_core.spice spice/wr_ota.spice spice/wr_pass.spice spice/wr_slice.spice
SETUP_FAIL := ^Error|errors reading the setup file|Cannot read the setup file

core: $(CORE_GDS)

# Magic writes the cells (.mag) and the GDS into build/layout/magic.
$(CORE_GDS): layout/wr_core.tcl scripts/extblock.py
	rm -rf build/layout && mkdir -p build/layout/magic
	cd build/layout/magic && PYTHON_EXE=$(PYTHON_EXE) $(MAGIC) ../../../layout/wr_core.tcl > magic.log 2>&1
	grep "wr_core size" build/layout/magic/magic.log
	cp build/layout/magic/wr_core.gds $@

# The kit's deck on one thread, without the density rules of a full chip.
drc: $(CORE_GDS)
	rm -rf build/drc
	python3 $(DRC_DECK) --path=$(CORE_GDS) --topcell=wr_core --run_dir=build/drc \
	  --mp=1 --density_thr=1 --no_density > build/drc.log 2>&1 || true
	@report=$$(ls build/drc/*_full.lyrdb) && count=$$(grep -c "<item>" $$report || true) && \
	  echo "drc: $$count errors ($$report)" && test "$$count" -eq 0

# Wire estimates (CW...) and inline comments leave the schematic copy, and
# each multi-finger MOS in it becomes ng devices of w/ng, as the kit extracts
# it. Shorted dummies (drain, gate and source on one net) leave the layout's.
# layout/lvs_setup.tcl lets only MOS devices of equal finger width and length
# combine. netgen skips a setup line that fails, so any error in reading the
# setup fails the match. netgen can end "Circuits match uniquely" and still
# report property or pin errors above or below that line, so any such line
# fails the match too.
lvs: $(CORE_GDS)
	rm -rf build/lvs && mkdir -p build/lvs
	sed -e 's/;.*//' -e '/^CW/d' $(CORE_SPICE) > build/lvs/schematic_plain.spice
	$(PYTHON_EXE) scripts/fingers.py build/lvs/schematic_plain.spice build/lvs/schematic.spice
	$(PYTHON_EXE) scripts/flatten.py $(CORE_GDS) build/lvs/flat.gds
	cd build/lvs && $(MAGIC) ../../layout/extract.tcl > magic.log 2>&1
	awk '!(/^X/ && $$2 == $$3 && $$3 == $$4)' build/lvs/wr_core.spice > build/lvs/layout.spice
	cd build/lvs && netgen -batch lvs "layout.spice wr_core" "schematic.spice wr_core" \
	  $(NETGEN_SET) lvs.report > netgen.log 2>&1
	@if grep -Eq "$(SETUP_FAIL)" build/lvs/netgen.log; then \
	  grep -E "$(SETUP_FAIL)" build/lvs/netgen.log | head; \
	  echo "lvs: no match"; exit 1; \
	fi
	@report=build/lvs/lvs.report; \
	if grep -q "^Final result: Circuits match uniquely\.$$" $$report && \
	   ! grep -Eiq "property errors|mismatch|pin matching|do not match" $$report; then \
	  echo "lvs: match"; \
	else \
	  grep -Ei "final result|property errors|mismatch|pin matching" $$report | head; \
	  echo "lvs: no match"; exit 1; \
	fi

pex: $(CORE_GDS)
	rm -rf build/pex && mkdir -p build/pex
	$(PYTHON_EXE) scripts/flatten.py $(CORE_GDS) build/pex/flat.gds
	cd build/pex && PEX=1 $(MAGIC) ../../layout/extract.tcl > magic.log 2>&1
	grep -c "^C" build/pex/wr_core.spice

# LU.b, the wide-metal spacing and the load path's widths, cuts and drops.
rules: $(CORE_GDS)
	$(PYTHON_EXE) scripts/rules.py $(CORE_GDS)

# The rule script's known cases; needs pytest beside the klayout module.
rules-test:
	$(PYTHON_EXE) -m pytest -q tests/test_rules.py

layout-png: doc/wr_core_layout.png

doc/wr_core_layout.png: $(CORE_GDS) scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$(CORE_GDS) -rd png=$@

# ------------------------------------------------------------------------------
# Control logic flow
# ------------------------------------------------------------------------------

# The stock OpenROAD flow on wr_ctrl, with its slack and route figures. The
# outputs stay in build/flow; the flow's own make lvs is not used.
.PHONY: flow flow-png

flow:
	bash scripts/flow.sh

flow-png: doc/wr_ctrl_layout.png

# Drawn 600 pixels wide, because the block is small.
doc/wr_ctrl_layout.png: build/flow/flow.done scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py \
	  -rd gds=build/flow/results/ihp-sg13g2/wr_ctrl/base/6_final.gds -rd png=$@ -rd width=600 -rd margin=2

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# The curve benches run at the typical corner, two at a time, and enlow at
# every corner. The specification table and the stability sweep come from the
# last full sign-off run (make test) and the crossings from make crossings,
# which are not rerun here. The script stops if any input is older than the
# design.
DATASHEET_BENCHES := ds_blocks ds_loadstep ds_startup ds_enrise ds_supply ds_range ds_psrr ds_loop ds_noise ds_ground \
                     ds_efficiency

datasheet: ctrl core
	printf '%s\n' $(DATASHEET_BENCHES) | xargs -P 2 -I{} \
	  signoff sim $(CONFIG) {} --corner $(TYP) --samples 0
	signoff sim $(CONFIG) enlow --samples 0 -j 2
	$(MAKE) --no-print-directory ripple AGG=clk100m
	$(PYTHON) scripts/datasheet.py

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

# make model fits the model at one corner from its block runs and prints its
# figures beside the transistor PSRR; make ripple predicts the output ripple
# from a logic aggressor at the typical corner and sets it beside the system
# bench, which it runs first if its log is missing (about 15 minutes).
# SYSTEM_RAW may name a raw file of the system bench's VOUT, whose settled
# ripple and aggressor lines are then added to the table.
PYTHON     ?= $(or $(PYTHON_EXE),python3)
CORNER     ?= $(TYP)
AGG        ?= clk100m
MODEL_RUNS := build/model
SYSTEM_LOG := $(MODEL_RUNS)/system/spec/system/$(TYP)/run.log
SYSTEM_RAW ?=

# Every simulation of the regulator depends on these.
DESIGN := $(wildcard spice/*.spice benches/lib/*.spice) build/spice/wr_ctrl.spice $(CORE_GDS)

.PHONY: model ripple pytest

model: ctrl core
	PYTHON_EXE=$(PYTHON) signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_RUNS)/$(CORNER)
	$(PYTHON) -m model.report model $(MODEL_RUNS)/$(CORNER)/spec/model/$(CORNER)/fit.json

ripple: ctrl core $(SYSTEM_LOG)
	AGG=$(AGG) PYTHON_EXE=$(PYTHON) signoff sim $(CONFIG) ripple --corner $(TYP) --out $(MODEL_RUNS)/ripple_$(AGG)
	$(PYTHON) -m model.report ripple $(MODEL_RUNS)/ripple_$(AGG)/spec/ripple/$(TYP)/ripple.json \
	  $(SYSTEM_LOG) $(MODEL_RUNS)/ripple.png $(SYSTEM_RAW) > $(MODEL_RUNS)/ripple.txt
	cat $(MODEL_RUNS)/ripple.txt

# The system bench's log is rerun whenever the design or its deck is newer.
$(SYSTEM_LOG): $(DESIGN) benches/system.sp
	signoff sim $(CONFIG) system --corner $(TYP) --out $(MODEL_RUNS)/system

pytest:
	$(PYTHON) -m pytest -q tests/test_measure.py tests/test_model.py tests/test_datasheet.py tests/test_lvs.py

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

# What CI runs: the decoder and the core are built, the rule script and its
# known cases run, the measurement and LVS tests run, then the drawn core's
# configuration and the regulator's.
# Both sign-offs run even when the first fails.
CORE_CONFIG := signoff/wr_core.toml

test: ctrl core rules rules-test pytest
	@status=0; \
	signoff run $(CORE_CONFIG) || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

clean:
	rm -rf build
