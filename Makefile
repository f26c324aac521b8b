# Kumtank: make main (the main bench at tt), make test (all that CI runs).
SIGNOFF ?= signoff
PYTHON_EXE ?= python3
PYTHON ?= python3
CONFIG := signoff/kumtank.toml

.PHONY: main test unit generated dead-core layout extract osdi pngs signoff regenerate sens \
	crossings mismatch startup-codes startup-long records records-transistor plots plot-pn plot-startup \
	plot-tune plot-drift
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := kumtank_band kumtank_var kumtank_core kumtank_buf

main: extract osdi
	$(SIGNOFF) sim $(CONFIG) main --corner tt

test: generated unit dead-core extract osdi signoff

# unit tests of the measurement scripts and the phase-noise estimate
unit:
	$(PYTHON) -m pytest tests -q

# the committed generated files equal what their generators write now
generated:
	@d=$$(mktemp -d) && \
	$(PYTHON) benches/gen_saves.py > $$d/stress_saves.inc && \
	sh tests/faults/make_patches.sh $$d && \
	status=0; \
	cmp $$d/stress_saves.inc benches/stress_saves.inc || status=1; \
	cmp $$d/ls_n_f0.patch tests/faults/ls_n_f0.patch || status=1; \
	cmp $$d/dead_core.patch tests/faults/dead_core.patch || status=1; \
	cmp $$d/band_swap.patch tests/faults/band_swap.patch || status=1; \
	cmp $$d/vtune_mim.patch tests/faults/vtune_mim.patch || status=1; \
	rm -rf $$d; \
	if [ $$status -ne 0 ]; then echo "generated files are stale: run make regenerate"; exit 1; fi; \
	echo "generated files are up to date"

regenerate:
	$(PYTHON) benches/gen_saves.py > benches/stress_saves.inc
	sh tests/faults/make_patches.sh

# design review R8: a dead core prints no passing figure
dead-core:
	sh tests/dead_core.sh

# the drawn blocks' GDS, from their Magic Tcl scripts (build/layout/)
layout:
	mkdir -p build/layout
	for b in $(DRAWN); do $(MAGIC) layout/$$b.tcl < /dev/null || exit 1; \
	  test -s build/layout/$$b.gds || { echo "layout: no build/layout/$$b.gds"; exit 1; }; done

# the netlists that the benches simulate for the drawn blocks: Magic's C-only
# extraction (signoff extract writes build/extracted/), with the fingers of
# each MOS merged into one device (build/merged/, named in signoff/kumtank.toml)
extract: layout
	$(SIGNOFF) extract signoff/kumtank_drawn.toml $(DRAWN)
	mkdir -p build/merged
	for b in $(DRAWN); do $(PYTHON) tools/merge_fingers.py build/extracted/$$b.spice \
	  build/merged/$$b.spice || exit 1; done

# the Verilog-A model, compiled by OpenVAF ([spice] osdi in signoff/kumtank.toml
# loads it into every simulation)
osdi: build/model/kumtank.osdi

build/model/kumtank.osdi: model/kumtank.va
	mkdir -p build/model
	openvaf model/kumtank.va -o build/model/kumtank.osdi

# the small PNG of each drawn block in docs/ (committed; from the GDS)
pngs: layout
	for b in $(DRAWN); do w=480; [ $$b = kumtank_core ] && w=640; [ $$b = kumtank_buf ] && w=400; \
	  $(PYTHON_EXE) layout/gds_png.py $$b $$w || exit 1; done

# outside CI: main, tune, startup and each block's shortest bench at the
# crossings of the specification's ranges (benches/crossings.sh)
crossings: extract osdi
	sh benches/crossings.sh

# outside CI: 20 fixed-seed mismatch samples of main at ss and at ff
mismatch: extract osdi
	mkdir -p build/mismatch
	for c in ss ff; do $(SIGNOFF) sim $(CONFIG) main --corner $$c --samples 20 \
	  > build/mismatch/main.$$c.log 2>&1 || exit 1; grep -E "^main $$c|^row" build/mismatch/main.$$c.log; done

# outside CI: the model's long records (model/records.py): the model bench at
# tt, ss and ff (its fits, build/records/model/), then the model alone at
# every code over vtune in 50 mV steps, and at mid-band over supply and
# temperature (build/records/*.csv, which the datasheet's plots read)
records: extract osdi
	mkdir -p build/records
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss,ff -j 3 --out build/records/model \
	  > build/records/model.log 2>&1 || { tail -5 build/records/model.log; exit 1; }
	grep -E "^model " build/records/model.log
	$(PYTHON) model/records.py build/records/model/spec/model build/records

# outside CI: start-up at band codes 0 and 7 at every corner (design review R15)
startup-codes: extract osdi
	mkdir -p build/startup_codes
	for c in tt ss ff; do for k in 0 7; do \
	  $(SIGNOFF) sim $(CONFIG) startup --corner $$c --samples 0 --at code=$$k \
	    > build/startup_codes/startup.$$c.code$$k.log 2>&1 || exit 1; done; done
	$(PYTHON) tools/figure_table.py build/startup_codes/*.log

# outside CI: the start-up run taken on to five time constants of the
# amplitude loop's threshold filter (tau about 13.2 us at tt: 66 us; design
# review R28): the swing over the last 10 ns and the filtered threshold at
# the end, against main's steady swing and the threshold's DC value (bench
# startup_long, the startup deck; saved over its last 30 ns only; tmax is
# half the seeded noise's 9.7 ps sample). Some six hours on one core.
startup-long: extract osdi
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) startup_long --corner tt --samples 0 --at tstop=66u \
	  --at tsave=65.97u --at tmax=4.85p --out build/startup_long \
	  > build/startup_long.tt.log 2>&1 || { tail -5 build/startup_long.tt.log; exit 1; }
	grep -E "^startup_long " build/startup_long.tt.log

# outside CI: the ibias pin's sensitivity (ibias_sens) and the independent
# check of pn's varactor-gate FM group (fm_check) at every corner; no row
# reads them (docs/blocks/pn.md and the datasheet quote their runs)
sens: extract osdi
	mkdir -p build/sens
	$(SIGNOFF) sim $(CONFIG) ibias_sens fm_check --corner tt,ss,ff --samples 0 --out build/sens/runs \
	  > build/sens/sens.log 2>&1 || { tail -5 build/sens/sens.log; exit 1; }
	grep -E "^(ibias_sens|fm_check) " build/sens/sens.log

# the whole sign-off (exits 1 on SIGNOFF FAIL, 2 on SIGNOFF ERROR), then the
# wall time of each bench run for the log (design review R9)
signoff: osdi
	@status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(PYTHON) tests/bench_times.py build/signoff/kumtank || status=1; \
	$(SIGNOFF) run signoff/kumtank_drawn.toml || status=1; \
	exit $$status

# outside CI: the datasheet's figures (docs/plots/), drawn from the records in
# build/records/ (records-transistor writes pn's and startup's; the tune CSVs
# come from the Verilog-A model). RUN names the run in each caption.
RUN ?= see docs/datasheet.md
RECORDS := build/records

plots: plot-pn plot-startup plot-tune plot-drift

plot-pn:
	$(PYTHON) docs/plots/plot_pn.py $(RECORDS)/pn.tt.log docs/plot_pn.png --run "$(RUN)"

plot-startup:
	$(PYTHON) docs/plots/plot_startup.py $(RECORDS)/startup.tt.raw docs/plot_startup.png \
	  --post $(RECORDS)/startup.tt.post.log --run "$(RUN)"

plot-drift:
	$(PYTHON) docs/plots/plot_drift.py $(RECORDS) docs/plot_drift.png --run "$(RUN)"

plot-tune:
	$(PYTHON) docs/plots/plot_tune.py $(RECORDS)/tune_tt.csv $(RECORDS)/tune_ss.csv \
	  $(RECORDS)/tune_ff.csv docs/plot_tune.png --run "$(RUN)"

# outside CI: pn (about 8 minutes) and startup at tt on the transistor-level
# cells, each run's log and raw copied to the names that plots reads; the
# copies are made even when a row fails, and the target then exits 1
records-transistor: extract osdi
	mkdir -p $(RECORDS)
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) pn --corner tt --out $(RECORDS)/pn_tt || status=1; \
	cp $(RECORDS)/pn_tt/spec/pn/tt/command.log $(RECORDS)/pn.tt.log || status=1; \
	$(SIGNOFF) sim $(CONFIG) startup --corner tt --out $(RECORDS)/startup_tt || status=1; \
	cp $(RECORDS)/startup_tt/spec/startup/tt/startup.raw $(RECORDS)/startup.tt.raw || status=1; \
	cp $(RECORDS)/startup_tt/spec/startup/tt/post.log $(RECORDS)/startup.tt.post.log || status=1; \
	exit $$status
