# ------------------------------------------------------------------
# Makefile   Build, own checks and sign-off
# ------------------------------------------------------------------

MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)

# KLayout's Python for the own layout checks, also read by signoff's benches
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

PRIMITIVES     := xpair_2x8 xpair_2x16 xpair_2x8_w2 xpair_2x8_l20 \
                  mirror_1x8 mirror_2x48 guardring_w05 guardring_w10
PRIMITIVE_GDS  := $(PRIMITIVES:%=build/gds/%.gds)
LAYOUT_SOURCES := $(wildcard layout/*.tcl layout/leaves/*.tcl layout/tilers/*.tcl)
CONFIGS        := primitives vco

.PHONY: all layout test signoff clean

all: signoff

# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------
layout: $(PRIMITIVE_GDS)

$(PRIMITIVE_GDS) &: $(LAYOUT_SOURCES)
	rm -rf build/mag && mkdir -p build
	$(MAGIC) layout/primitives.tcl < /dev/null > build/primitives.log 2>&1 \
		|| { tail -n 30 build/primitives.log; exit 1; }
	@for gds in $(PRIMITIVE_GDS); do test -s $$gds || { echo "missing $$gds"; exit 1; }; done

# ------------------------------------------------------------------
# Unit tests
# ------------------------------------------------------------------
test:
	tclsh tests/run.tcl

# ------------------------------------------------------------------
# Sign-off, every CI configuration
# ------------------------------------------------------------------
# Each run is kept going so both verdicts print, then any FAIL or ERROR
# fails the target.
signoff: layout
	@status=0; for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

clean:
	rm -rf build
