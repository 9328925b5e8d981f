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
.PHONY: all ctrl typ corners mc review test clean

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
# Sign-off
# ------------------------------------------------------------------------------

test: ctrl
	signoff run $(CONFIG)

clean:
	rm -rf build
