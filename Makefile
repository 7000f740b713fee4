# hyatail-vco: make targets.
#   make osc                 the main bench at typical: prints its figures
#   make sim BENCH=tuning CORNER=ss_cold   one bench at one corner, while designing
#   make pytest              the measurement code's tests
#   make test                pytest, then `signoff run` on every configuration in signoff/
# `signoff` is the project's sign-off command (installed on the machine, see README).

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= osc
CORNER ?= tt

.PHONY: osc sim pytest test signoff

osc:
	signoff sim signoff/vco.toml osc --corner tt

sim:
	signoff sim signoff/vco.toml $(BENCH) --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff
