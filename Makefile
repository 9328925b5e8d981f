# ------------------------------------------------------------------------------
# Makefile -- wavrail build, benches and sign-off
# ------------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export TMPDIR   := /tmp

CONFIG  := signoff/wavrail.toml
TYP     := tt_1v20_27
BENCHES := accuracy loadreg psrr stability iq rangestep startup system ota divider typ
SAMPLES ?= 30

.DELETE_ON_ERROR:
.PHONY: all ctrl typ corners mc review crossings margins operating-points test clean

all: ctrl

# ------------------------------------------------------------------------------
# Control decoder, synthesised to kit cells
# ------------------------------------------------------------------------------

ctrl: build/spice/wr_ctrl.spice

build/rtl/wr_ctrl.v: rtl/wr_ctrl.sv scripts/synth_ctrl.tcl
	yosys -q -c scripts/synth_ctrl.tcl

build/spice/wr_ctrl.spice: build/rtl/wr_ctrl.v scripts/vlog2spice.py
	python3 scripts/vlog2spice.py

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# make typ runs the five levels in both ranges; LEVEL, RANGE and ILOAD pick one
# operating point instead (make typ LEVEL=3 RANGE=heavy ILOAD=10m).
typ: ctrl
ifeq ($(LEVEL)$(RANGE)$(ILOAD),)
	signoff sim $(CONFIG) accuracy --corner $(TYP) --samples 0
else
	signoff sim $(CONFIG) typ --corner $(TYP) --samples 0 --at level=$(or $(LEVEL),0) \
	  --at heavy=$(if $(filter heavy,$(RANGE)),1,0) --at iload=$(or $(ILOAD),0)
endif

corners: ctrl
	@set -e; for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --samples 0; \
	done

# The fixed-seed mismatch run of the accuracy row; SEED picks another draw.
mc: ctrl
	signoff sim $(CONFIG) accuracy --samples $(SAMPLES) $(if $(SEED),--seed $(SEED))

# Block runs of the design review: amplifier gain and supply sensitivity, and
# the divider's tap ratios at each corner and over 30 mismatch samples.
review: ctrl
	signoff sim $(CONFIG) ota divider --samples 0
	signoff sim $(CONFIG) divider --corner $(TYP) --samples 30

# ------------------------------------------------------------------------------
# Crossings, outside CI
# ------------------------------------------------------------------------------

# Each block's shortest bench runs once at each crossing of crossings/wavrail.toml,
# two ngspice at a time, with the start-up transient last because it is the
# longest. margins runs psrr and stability at the three sign-off corners.
CROSSINGS        := crossings/wavrail.toml
CROSSING_BENCHES := ota divider loadreg accuracy psrr stability startup
MARGIN_BENCHES   := psrr stability
RUNS             := build/signoff/crossings

crossings: ctrl
	@set -e; for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CROSSINGS) $$bench --samples 0 -j 2 --out $(RUNS)/$$bench; \
	done
	@$(MAKE) --no-print-directory operating-points BENCHES_RUN="$(CROSSING_BENCHES)" FOLDER=$(RUNS)

margins: ctrl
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
# Sign-off
# ------------------------------------------------------------------------------

test: ctrl
	signoff run $(CONFIG)

clean:
	rm -rf build
