# ============================================================================
# Makefile  build, typical-corner benches and tests of ducdrop
# ============================================================================

BENCHES := system uphop accuracy loop startup iq psrr crosstemp flag_offset ota_offset load_step flags \
            raiser raise_comp ov_stop raise_string
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

DRAWN   := dropper drop_driver thr_string thr_comp
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all check test layout pictures curves flow model-mc nodeset raise_safety sweeps $(BENCHES)

all: rtl layout

include rtl/Makefile.inc

# drawn blocks
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(KLAYOUT) -r $< -rd output=$@

# pictures of the drawn blocks
pictures: $(DRAWN:%=doc/layout_%.png)

doc/layout_%.png: build/gds/%.gds layout/picture.py
	$(KLAYOUT) -r layout/picture.py -rd gds=$< -rd output=$@

# datasheet curves from the last sign-off run of the macro
curves:
	python3 doc/curves.py --run build/signoff/ducdrop --out doc

# search logic through the stock OpenROAD flow, into build/flow
flow:
	flow/run.sh

# one bench at typical
# Two cores at most, because a bench with mismatch rows starts all its samples at once.
$(BENCHES): all
	signoff sim signoff/ducdrop.toml $@ --corner typical -j 2

# first guess of the macro's operating point at the three corners, for the benches' decks
OP_POINT := build/signoff/ducdrop.sim.op_point/spec/op_point
nodeset: all
	signoff sim signoff/ducdrop.toml op_point --samples 0 -j 3
	python3 benches/nodeset.py $(OP_POINT)/typical/op_nodes.txt $(OP_POINT)/slow_cold/op_nodes.txt \
	  $(OP_POINT)/fast_hot/op_nodes.txt > build/nodeset.spice
	mv build/nodeset.spice benches/nodeset.spice

# the model's search over 1000 offset draws, recorded in results/; not part of CI
model-mc:
	python3 benches/model_mc.py --draws 1000 --jobs 2

# the longer sweeps that CI leaves out: select pulses and glitches at each corner, the supply ends
# at typical and the start-up follower at the VIN ends of the other corners; not part of CI
sweeps: all
	signoff sim sweeps/ducdrop_sweeps.toml uphop_pulses crosssupply startup -j 8

# the project's own tests
check:
	python3 -m pytest -q tests

# own tests, then sign-off of every configuration
test: all check
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the raise with Arm cut midway, at the fast corner where it runs furthest
raise_safety: all
	signoff sim signoff/ducdrop.toml $@ --corner fast_hot
