# ============================================================================
# Makefile  build, typical-corner benches and tests of ducdrop
# ============================================================================

BENCHES := system uphop accuracy loop startup iq psrr select_pulses crosstemp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test $(BENCHES)

all: rtl

include rtl/Makefile.inc

# one bench at typical
$(BENCHES): all
	signoff sim signoff/ducdrop.toml $@ --corner typical

# the project's own tests
check:
	python3 -m pytest -q tests

# own tests, then sign-off of every configuration
test: all check
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
