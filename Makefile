SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/pa.toml
BENCHES := sweep typ track loop startup
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typ corners test measure-test signoff layout extract model evm

typ:
	$(SIGNOFF) sim $(CONFIG) typ --corner tt
	$(PYTHON) tools/pa_post.py typ build/signoff/pa.sim.typ/spec/typ/tt --table

corners:
	@set -e; for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench; done

measure-test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config; done

test: measure-test signoff

layout extract model evm:
	@echo "make $@: not built yet, listed in signoff/pending" >&2; exit 1
