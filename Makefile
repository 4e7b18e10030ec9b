CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM := signoff sim signoff/feldspar_clock.toml

.PHONY: all netlists check-netlists osc pytest signoff test clean

all: netlists

# GENERATED NETLISTS
netlists:
	python3 scripts/gen_trim.py

check-netlists: netlists
	git diff --exit-code -- spice

# ONE RUN AT TYPICAL
osc:
	$(SIM) osc --corner tt --out build/osc

# TESTS
pytest:
	python3 -m pytest -q

signoff:
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build
