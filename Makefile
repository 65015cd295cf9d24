# furlrx build and sign-off

CORNER ?= tt
CONFIG := signoff/furlrx.toml
BENCHES := chain chain_p1db chain_supply lna_sp lna_noise lna_kick cascade_noise startup
PYTHON ?= python3

.PHONY: check test signoff sim

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

sim:
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done
