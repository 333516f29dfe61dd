PYTHON ?= python3
CONFIG := signoff/whasel.toml
LOOP_RUN := build/signoff/whasel.sim.loop/spec/loop/tt

.PHONY: setup test ntf loop dwa signoff clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

ntf:
	$(PYTHON) -m model.ntf

# 256-cycle loop on transistors at tt, its figures and a plot of the OTA output and the code
loop:
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m model.plot_loop $(LOOP_RUN)/loop_waves.txt doc/loop_tt.png

dwa:
	$(PYTHON) benches/dwa.py

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
