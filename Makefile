# bospulse: trimmed sub-GHz IR-UWB pulse generator macro, IHP SG13G2.
# Every target runs from the project's root. Simulations use one ngspice thread each.

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/bospulse.toml
CORNER ?= tt
BENCH ?= pulse
JOBS ?= 4

.PHONY: help test unit signoff pulse bench trim fring model tb reset flow gates crossings mismatch accuracy layout extract datasheet clean

help:
	@echo "make pulse              trim at tt and one wavelet of each edge: f0, Vpp, bandwidth, code"
	@echo "                        (each ring run's code, frequency and seconds as it goes)"
	@echo "make test               unit tests, then signoff run on every configuration in signoff/"
	@echo "make bench BENCH=ring CORNER=ss_hot   one bench at one corner (signoff sim)"
	@echo "make trim CORNER=tt     the trim alone at a corner (hand run)"
	@echo "make fring              find f_ring* at tt and write signoff/fring_mhz.txt"
	@echo "make model CORNER=tt    the real-number model from the extracted core's blocks at a corner,"
	@echo "                        the search on it, and (tt) the extracted transistors at its code"
	@echo "make tb | reset | flow  trim logic: self-checking bench, reset test, stock flow"
	@echo "make gates              trim logic on the kit's cells (yosys): spice/bp_trim_gates.spice"
	@echo "make crossings          each block's shortest bench at the crossings (outside CI)"
	@echo "make mismatch           pulse at tt on 30 mismatch samples (outside CI)"
	@echo "make accuracy           F12: ring and wavelets at tt with 4x smaller time steps"
	@echo "make layout             draw the core bp_vcdl with the kit's PCells: build/layout/bp_vcdl.gds"
	@echo "make extract            the core's extraction, which hand runs simulate (BP_CORE=schematic:"
	@echo "                        the core's schematic, with no wire on its nodes)"
	@echo "make datasheet          re-draw docs/ds_*.png from build/wavelet/tt-385/run and build/ring/tt"
	@echo "                        (needs matplotlib; fails when a run folder is missing)"

# the model bench (signoff/bospulse.toml) reads the core's extraction
test: unit extract signoff

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# The verdict is signoff's last line; the open items are printed whatever it says. The
# configurations run side by side (the core's checks fill the cores that bospulse's last long
# runs leave idle), each into its own log, printed whole once both have ended.
signoff:
	@mkdir -p build; status=0; pids=""; confs=""; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  n=$$(basename $$c .toml); confs="$$confs $$n"; \
	  signoff run $$c > build/signoff-$$n.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for p in $$pids; do wait $$p || status=1; done; \
	for n in $$confs; do echo "--- signoff run signoff/$$n.toml ---"; cat build/signoff-$$n.log; done; \
	echo "--- signoff/pending (open items) ---"; cat signoff/pending; exit $$status

pulse: extract
	$(PYTHON) benches/bp_bench.py pulse --corner tt

bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

trim: extract
	$(PYTHON) benches/bp_bench.py trim --corner $(CORNER)

fring: extract
	$(PYTHON) benches/bp_bench.py fring --corner tt

model: extract
	$(PYTHON) benches/bp_bench.py model --corner $(CORNER)

tb:
	bash tb/run_tb.sh

reset:
	bash tb/run_reset.sh

flow:
	bash flow/run_flow.sh

# The trim logic synthesised onto the kit's standard cells, as SPICE for the sleep deck (committed;
# tests/test_gates_spice.py checks it against a fresh run).
gates:
	$(PYTHON) tools/gates_spice.py

crossings: extract
	$(PYTHON) tools/crossings.py -j $(JOBS)

mismatch: extract
	$(PYTHON) tools/mismatch.py -n 30 -j $(JOBS)

accuracy: extract
	$(PYTHON) benches/bp_bench.py accuracy --corner tt

# The core's layout: a klayout.db script run by KLayout with the kit's PCell library (SG13_dev).
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bp_vcdl.py

# The core's extraction for hand runs (build/extracted/bp_vcdl.spice): pulse, trim, fring,
# accuracy, crossings, mismatch and tools/ring_sweep.py simulate it in place of
# spice/bp_vcdl.spice (BP_CORE=schematic: the schematic, with no wire on its nodes); under
# signoff, both configurations simulate signoff's own extraction of build/layout/bp_vcdl.gds.
extract: layout
	signoff extract signoff/bp_vcdl.toml bp_vcdl

# The datasheet's plots (docs/datasheet.md) from hand-run folders, made first by
#   python3 tools/wavelet.py tt 385                (385: the code the trim finds at tt)
#   python3 tools/ring_sweep.py tt CODES --jobs 3  (CODES: each band's ends, 32k and 32k+31, and 385)
# tools/plot_datasheet.py exits non-zero when an input is missing or a run failed.
datasheet:
	$(PYTHON) tools/plot_datasheet.py

clean:
	rm -rf build
