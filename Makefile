PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG := signoff/whasel.toml
LOOP_RUN := build/signoff/whasel.sim.loop/spec/loop/tt
MODEL_RUN := build/signoff/whasel.sim.model/spec/model/tt
MODEL_PLOT_RUN := build/signoff/whasel.sim.model/spec/model/ss_hot_sample_1
STABILITY_RUN := build/signoff/whasel.sim.ota_stability/spec/ota_stability/tt

.PHONY: setup test ntf model model-gain-sweep model-plots stability-plot power-plot plots loop loop-mismatch dwa layout cell layout-png signoff clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

ntf:
	$(PYTHON) -m model.ntf

# Block runs at tt on the extracted core, then the model's figures
model: layout
	signoff sim $(CONFIG) model --corner tt

# NTF, spectrum with DWA on and off, and SNDR against amplitude, from the block runs of
# mismatch sample 1 at ss_hot, the sample whose DAC mismatch shows most with DWA off
model-plots: layout
	signoff sim $(CONFIG) model --corner ss_hot
	$(PYTHON) -m model.plots $(MODEL_PLOT_RUN)/model_parameters.json doc

# The model's peak SNDR from 55 to 80 dB of OTA gain, with the tt block runs' other figures
model-gain-sweep: model
	$(PYTHON) -m model.gain_sweep $(MODEL_RUN)/model_parameters.json

# Loop gain of the extracted OTA in both phases at tt
stability-plot: layout
	signoff sim $(CONFIG) ota_stability --corner tt
	$(PYTHON) -m benches.plot_runs loop-gain $(STABILITY_RUN)/loop_gain.txt doc/ota_loop_gain.png

# Power by supply from the tt loop run
power-plot: loop
	$(PYTHON) -m benches.plot_runs power $(LOOP_RUN)/loop_waves.txt doc/power_tt.png

plots: model-plots stability-plot power-plot layout-png

# 256-cycle loop on transistors at tt, its figures and a plot of the OTA output and the code
loop: layout
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m benches.plot_loop $(LOOP_RUN)/loop_waves.txt doc/loop_tt.png

# 256-cycle loop at ss_hot with three fixed mismatch seeds next to the nominal run, in parallel
loop-mismatch: layout
	signoff sim $(CONFIG) loop --corner ss_hot --samples 3 -j 4 --out build/loop-mismatch

dwa:
	$(PYTHON) benches/dwa.py

DRAWN := ota capbank ladder summer switches comparator

# GDS of the drawn cells into build/gds, and for each its Magic netlist from its own
# configuration into build/extracted and the reduced netlist that the modulator's
# configurations simulate into build/reduced (layout/reduce.py says what it reduces)
layout:
	set -e; for cell in $(DRAWN); do $(MAKE) --no-print-directory cell CELL=$$cell; done

# One drawn cell, as layout builds it; also the build step of the layout faults. The kit's
# PCell library writes and deletes a fixed file in the temporary folder when it loads, so
# each build gets a folder of its own: two builds at once (the faults') collided there.
cell:
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON_EXE) layout/$(CELL).py build/gds/$(CELL).gds; \
		status=$$?; rm -rf $$tmp; exit $$status
	signoff extract signoff/$(CELL).toml $(CELL)
	mkdir -p build/reduced
	$(PYTHON) layout/reduce.py build/extracted/$(CELL).spice build/reduced/$(CELL).spice

layout-png:
	$(PYTHON_EXE) layout/ota.py build/gds/ota.gds doc/ota_layout.png
	$(PYTHON_EXE) layout/capbank.py build/gds/capbank.gds doc/capbank_layout.png
	$(PYTHON_EXE) layout/ladder.py build/gds/ladder.gds doc/ladder_layout.png
	$(PYTHON_EXE) layout/summer.py build/gds/summer.gds doc/summer_layout.png
	$(PYTHON_EXE) layout/switches.py build/gds/switches.gds doc/switches_layout.png
	$(PYTHON_EXE) layout/comparator.py build/gds/comparator.gds doc/comparator_layout.png

signoff: layout
	signoff run $(CONFIG)

clean:
	rm -rf build
