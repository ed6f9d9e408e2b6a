PYTHON ?= python3
# the timing study and the sizing bench have configurations of their own, which make timing, make
# sizing and make hand run
CONFIGS := $(filter-out %.limits.toml signoff/timing.toml signoff/sizing.toml,$(wildcard signoff/*.toml))

.PHONY: all deps build centroid rings signoff hand sizing timing test pytest clean

# signoff writes a configuration's table only once a bench of its specification has run
all: deps build centroid rings signoff hand
	@for config in $(CONFIGS); do \
		table=build/signoff/$$(basename $$config .toml)/spec/table.md; echo; \
		if [ -f $$table ]; then echo "$$table:"; cat $$table; \
		else echo "$$table: no bench of the specification has run yet"; fi; \
	done

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

build:
	$(PYTHON) -m kulmo.build build

# every pair, mirror, MIM array and routed mirrored pair of the catalogue, read back from its GDS
centroid: build
	$(PYTHON) -m kulmo.check.cells centroid build/gds

# every catalogue cell drawn with a guard ring
rings: build
	$(PYTHON) -m kulmo.check.cells guard_ring build/gds

# every configuration runs, then the pending list is printed and a failed run fails make
signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# pair_e's gate capacitance, caparray_a's group A capacitance, and the front end's amplitude,
# power, channel gains and the residue of a shortened reset in the last tt run against their
# hand calculations, its noise integral against a transient with trnoise at the pair drains, and
# the clock generation's power against C vdd^2 f over its switched nets; the front end's operating
# point comes from its sizing bench, which no row of the specification uses, so signoff run skips it
hand: signoff
	$(PYTHON) -m kulmo.measure.hand build/signoff/primitives/spec/pair/tt_27
	$(PYTHON) -m kulmo.measure.hand_mim build/signoff/primitives/spec/caparray/tt_27
	signoff sim signoff/sizing.toml sizing --corner tt_27
	$(PYTHON) -m kulmo.measure.hand_fft build/signoff/sizing.sim.sizing/spec/sizing/tt_27 build/signoff/frontend/spec/fft/tt_27
	$(PYTHON) -m kulmo.measure.hand_settle --short-reset build/hand
	$(PYTHON) -m kulmo.measure.hand_settle build/signoff/sizing.sim.sizing/spec/sizing/tt_27 \
		build/signoff/frontend/spec/mismatch/tt_27 build/signoff/short_reset.sim.settle/spec/settle/tt_27
	$(PYTHON) -m kulmo.measure.hand_noise build/signoff/frontend/spec/noise/tt_27 --write build/hand
	$(PYTHON) -m kulmo.measure.hand_noise build/signoff/frontend/spec/noise/tt_27 \
		build/signoff/noise_check.sim.noise_check/spec/noise_check/tt_27
	$(PYTHON) -m kulmo.measure.hand_clock --write build/hand
	$(PYTHON) -m kulmo.measure.hand_clock build/signoff/clock_frontend.sim.clock_frontend/spec/clock_frontend/tt_27 \
		build/signoff/clock_core.sim.clock_core/spec/clock_core/tt_27

# hand sizing beside the sizing bench at nine corners and the linearity sweep, written into
# doc/sizing_tables.rst; not part of make test
sizing: deps
	$(PYTHON) -m kulmo.sizing --rst doc/sizing_tables.rst

# the timing bench of frontend4 at eleven corners and 40 mismatch samples, written into
# doc/timing_tables.rst; not part of make test
timing: deps
	$(PYTHON) -m kulmo.timing_study --rst doc/timing_tables.rst

pytest: deps
	$(PYTHON) -m pytest -q

test: deps pytest build centroid rings signoff hand

clean:
	rm -rf build
