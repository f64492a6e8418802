# ============================================================================
# Makefile  build, typical-corner benches and tests of ducdrop
# ============================================================================

BENCHES := system uphop accuracy loop startup iq psrr select_pulses crosstemp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

DRAWN   := dropper drop_driver thr_string thr_comp
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all check test layout $(BENCHES)

# the drawn blocks whose layout scripts exist
all: rtl $(foreach cell,$(DRAWN),$(if $(wildcard layout/$(cell).py),build/gds/$(cell).gds))

include rtl/Makefile.inc

# drawn blocks
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(KLAYOUT) -r $< -rd output=$@

# one bench at typical
$(BENCHES): all
	signoff sim signoff/ducdrop.toml $@ --corner typical

# the project's own tests
check:
	python3 -m pytest -q tests

# own tests, then sign-off of every configuration
test: all check
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
