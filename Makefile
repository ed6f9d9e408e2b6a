PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps build signoff test pytest clean

# signoff writes spec/table.md only once a bench of the specification has run
all: deps build signoff
	@echo; if [ -f spec/table.md ]; then cat spec/table.md; \
	else echo "spec/table.md: no bench of the specification has run yet"; fi

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

build:
	$(PYTHON) -m kulmo.build build

# every configuration runs, then the pending list is printed and a failed run fails make
signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

pytest: deps
	$(PYTHON) -m pytest -q

test: deps pytest build signoff

clean:
	rm -rf build spec
