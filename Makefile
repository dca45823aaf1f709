PYTHON_VERSION ?= python3.11
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/ringphase.toml
CORNER ?= tt

.PHONY: venv test check signoff demo bench startup wireload crossings fa-sweep fa-dither plots datasheet flow flow-plot clean

$(VENV)/ready:
	$(PYTHON_VERSION) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet numpy scipy matplotlib pytest cocotb
	touch $@

venv: $(VENV)/ready

test: venv
	$(PY) -m pytest -q

# pytest, then the whole sign-off; the open items and the CPU time of every bench follow
check: test
	rm -rf build/cpu ; RINGPHASE_ROOT=$(CURDIR) RINGPHASE_CPU_DIR=$(CURDIR)/build/cpu signoff run $(CONFIG) ; status=$$? ; \
	echo "--- signoff/pending" ; cat signoff/pending ; \
	PYTHONPATH=model $(PY) benches/cpu_report.py build/cpu ; \
	exit $$status

signoff: venv
	signoff run $(CONFIG)

# one bench at one corner while designing: make bench BENCH=vco CORNER=ss
bench: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the settling run and the transistor run at tt side by side, then the lock transient plot
demo: venv
	signoff sim $(CONFIG) loop lock --corner tt -j 2 --out build/demo
	PYTHONPATH=model $(PY) benches/plot_lock.py build/demo/spec/loop/tt build/demo/spec/lock/tt doc/plots/lock_transient.png

# power-on at ss and ff, -40 C: bands 0 and 31 after 1 and 50 ns ramps, band 31 at the window's bottom after 20 ns
startup: venv
	PYTHONPATH=model $(PY) benches/vco.py --startup --corner ss --folder build/startup/ss
	PYTHONPATH=model $(PY) benches/vco.py --startup --corner ff --folder build/startup/ff

# every bench with corners at wload = 2, then doc/wireload.md against the last whole run: make wireload JOBS=3 CORES=2 WHOLE=build/signoff/ringphase
wireload: venv
	PYTHONPATH=model $(PY) benches/wireload.py run $(if $(JOBS),--jobs $(JOBS)) $(if $(CORES),--cores $(CORES)) ; status=$$? ; \
	PYTHONPATH=model $(PY) benches/wireload.py report $(if $(WHOLE),--whole $(WHOLE)) || exit 1 ; \
	exit $$status

# tuning curves, lock transient and phase noise from a whole run's tt folders: make plots RUN=build/signoff/ringphase
RUN ?= build/signoff/ringphase
plots: venv
	PYTHONPATH=model $(PY) benches/plot_tuning.py $(RUN)/spec/vco tt doc/plots/tuning_curves.png
	PYTHONPATH=model $(PY) benches/plot_lock.py $(RUN)/spec/loop/tt $(RUN)/spec/lock/tt doc/plots/lock_transient.png
	PYTHONPATH=model $(PY) benches/plot_noise.py $(RUN)/spec/noise/tt doc/plots/phase_noise.png

# the logic through the stock OpenROAD flow to a routed block, then its figures; work folder build/flow
flow: venv
	PYTHONPATH=model $(PY) benches/flow.py

# picture of the last routed block, drawn by KLayout
flow-plot:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python that has the klayout module"; exit 1; }
	$(PYTHON_EXE) benches/plot_layout.py build/flow/results/asap7/ctrl/base/6_final.gds doc/plots/logic_layout.png

# each chosen bench at the six crossings, then doc/crossings.md: make crossings BENCHES=fa CASES=ss-cold JOBS=3
crossings: venv
	PYTHONPATH=model $(PY) benches/crossings.py run $(if $(BENCHES),--bench "$(BENCHES)") $(if $(CASES),--case "$(CASES)") $(if $(JOBS),--jobs $(JOBS)) ; status=$$? ; \
	PYTHONPATH=model $(PY) benches/crossings.py report || exit 1 ; \
	exit $$status

# every legal w (40 to 63) at ss with the ring at 3.0 GHz, then doc/fa_sweep.md: make fa-sweep JOBS=3
fa-sweep: venv
	PYTHONPATH=model $(PY) benches/fa_sweep.py run $(if $(JOBS),--jobs $(JOBS)) ; status=$$? ; \
	PYTHONPATH=model $(PY) benches/fa_sweep.py report || exit 1 ; \
	exit $$status

# the adder's model with and without dither at every w, on the phase offsets the fa bench measured at ss: doc/fa_dither.md and its plot
fa-dither: venv
	PYTHONPATH=model $(PY) benches/fa_dither.py

# doc/datasheet.md and the README's results from a clone's whole run and the two studies: make datasheet CLONE=../ci
# (CARRY=1 keeps the present page's study tables when the studies' folders are not at hand)
CLONE ?= .
datasheet: venv
	PYTHONPATH=model $(PY) benches/datasheet.py $(CLONE) $(if $(WHOLE),--wireload-whole $(WHOLE)) $(if $(CARRY),--carry-studies)

clean:
	rm -rf build/signoff build/local build/scratch
