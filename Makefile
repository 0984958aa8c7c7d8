CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot
BLOCK_BENCHES := mux_steps ctl_alpha ctl_stab bias_startup rect_range rect_offset rect_coupling pd_attack pd_track vga_gain vga_gm2 vga_thd vga_stab vga_noise
SIM := signoff sim signoff/pumla.toml

.PHONY: check test layout signoff law noise-split blocks law-mismatch step-mismatch crossings model-records plots sequencer flow clean

# Test command of the project: measurement tests, then the whole sign-off of every configuration.
check: test signoff

test:
	python3 -m pytest -q tests

# The drawn VGA core; PYTHON_EXE must name a Python that has the klayout module.
layout:
	@test -n "$(PYTHON_EXE)" && command -v "$(PYTHON_EXE)" > /dev/null || \
		{ echo "layout: PYTHON_EXE is not set to a Python with the klayout module" >&2; exit 1; }
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/vga.py

# The configurations run side by side, because the VGA core's run is short and fits beside the channel's.
signoff: layout
	@mkdir -p build
	@status=0; pids=""; for config in $(CONFIGS); do \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; exit $$status

# The channel's main job at typical: the 1 to 100 mVpk sweep as a table.
law:
	$(SIM) law --corner tt
	python3 -m measure.post --folder build/signoff/pumla.sim.law/spec/law/tt law --expect 7 --table

# Output noise at the clamp by network at every corner, from the noise_split bench's device summary.
noise-split:
	$(SIM) noise_split --corner tt,ss_cold,ff_hot -j 2 --out build/noise_split
	python3 tools/noise_table.py build/noise_split/spec/noise_split/tt build/noise_split/spec/noise_split/ss_cold build/noise_split/spec/noise_split/ff_hot

# Block benches at every corner; whole logs kept in build/blocks, first lines printed.
# Every run is made even when one fails, and the target then fails.
blocks:
	@mkdir -p build/blocks
	@failed=0; for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
		log=build/blocks/$$bench.$$corner.log; \
		$(SIM) $$bench --corner $$corner > $$log 2>&1 || failed=1; head -n 1 $$log; \
	done; done; exit $$failed

# Law and step over 30 mismatch samples, too long for CI.
law-mismatch step-mismatch:
	@mkdir -p build/blocks
	$(SIM) $(@:-mismatch=) --corner tt --samples 30 > build/blocks/$@.log 2>&1; status=$$?; cat build/blocks/$@.log; exit $$status

# Short benches at the crossings of process, supply, temperature and passives that the three corners leave out; outside CI.
crossings:
	python3 tools/crossings.py

# Long records on the real-number model at every corner: the level sweep, +10 dB steps, the release after a
# loud tone and a one-second tone's spectrum. The model bench runs first and leaves the corner's parameters.
model-records:
	@mkdir -p build/model_records
	@failed=0; for corner in $(CORNERS); do \
		$(SIM) model --corner $$corner > build/model_records/model.$$corner.log 2>&1 || failed=1; \
		tail -n 3 build/model_records/model.$$corner.log; \
		mkdir -p build/model_records/$$corner; \
		cp build/signoff/pumla.sim.model/spec/model/$$corner/model_params.txt build/model_records/$$corner/ || failed=1; \
		python3 tools/model_records.py --corner $$corner --out build/model_records/$$corner \
			--params build/model_records/$$corner/model_params.txt || failed=1; \
	done; exit $$failed

# The datasheet's plots from the law bench at every corner, the step bench at tt and the model records.
# Each sim empties its bench's run folder, so the records are copied out after every run.
plots:
	@mkdir -p build/plots
	@status=0; \
	( $(SIM) step --corner tt > build/plots/step.tt.log 2>&1 && \
	  rm -rf build/plots/step_tt && cp -r build/signoff/pumla.sim.step/spec/step/tt build/plots/step_tt ) & step=$$!; \
	for corner in $(CORNERS); do \
		$(SIM) law --corner $$corner > build/plots/law.$$corner.log 2>&1 || status=1; \
		rm -rf build/plots/law_$$corner && cp -r build/signoff/pumla.sim.law/spec/law/$$corner build/plots/law_$$corner || status=1; \
	done; wait $$step || status=1; \
	test $$status = 0 && python3 tools/plots.py

# The sequencer's Icarus benches and its stock OpenROAD flow, one at a time.
sequencer:
	$(SIM) seq_reset
	$(SIM) seq_sim

flow:
	$(SIM) seq_flow

clean:
	rm -rf build
