# Kumtank: make main (the main bench at tt), make test (all that CI runs).
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/kumtank.toml

.PHONY: main test unit generated dead-core signoff regenerate

main:
	$(SIGNOFF) sim $(CONFIG) main --corner tt

test: generated unit dead-core signoff

# unit tests of the measurement scripts and the phase-noise estimate
unit:
	$(PYTHON) -m pytest tests -q

# the committed generated files equal what their generators write now
generated:
	@d=$$(mktemp -d) && \
	$(PYTHON) benches/gen_tune.py > $$d/tune_sources.inc && \
	$(PYTHON) benches/gen_saves.py > $$d/stress_saves.inc && \
	sh tests/faults/make_patches.sh $$d && \
	status=0; \
	cmp $$d/tune_sources.inc benches/tune_sources.inc || status=1; \
	cmp $$d/stress_saves.inc benches/stress_saves.inc || status=1; \
	cmp $$d/ls_n_f0.patch tests/faults/ls_n_f0.patch || status=1; \
	cmp $$d/dead_core.patch tests/faults/dead_core.patch || status=1; \
	rm -rf $$d; \
	if [ $$status -ne 0 ]; then echo "generated files are stale: run make regenerate"; exit 1; fi; \
	echo "generated files are up to date"

regenerate:
	$(PYTHON) benches/gen_tune.py > benches/tune_sources.inc
	$(PYTHON) benches/gen_saves.py > benches/stress_saves.inc
	sh tests/faults/make_patches.sh

# design review R8: a dead core prints no passing figure
dead-core:
	sh tests/dead_core.sh

# the whole sign-off (exits 1 on SIGNOFF FAIL, 2 on SIGNOFF ERROR), then the
# wall time of each bench run for the log (design review R9)
signoff:
	@$(SIGNOFF) run $(CONFIG); status=$$?; \
	$(PYTHON) tests/bench_times.py build/signoff/kumtank || status=1; \
	exit $$status
