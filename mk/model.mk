# The Python model: one bench run, the transfer fit, the long sweep and the datasheet's curves

MODEL_SIM := build/signoff/pintherm.sim.model/spec/model
MODEL_JOBS ?= 3

.PHONY: model transfer model-sweep datasheet-plots datasheet-table

# the model bench at one corner, over the row's mismatch samples
model: layout
	signoff sim $(CONFIG) model --corner $(CORNER)

# refits the transfer function on the nominal typical part and rewrites model/transfer.py
transfer: layout
	signoff sim $(CONFIG) model --corner tt --samples 0
	$(PYTHON) -m model.fit_transfer $(MODEL_SIM)/tt/mu_curve.txt > build/transfer.py
	mv build/transfer.py model/transfer.py

# 300 mismatch samples at tt: error after trim, linearity of the count and the spread from noise
model-sweep: layout
	signoff sim $(CONFIG) model --corner tt --samples 300 -j $(MODEL_JOBS) > build/model-sweep.log 2>&1 || true
	tail -3 build/model-sweep.log
	$(PYTHON) -m model.bench sweep $(MODEL_SIM)

# curves of the last sign-off run, for the datasheet
datasheet-plots:
	$(PYTHON) doc/plots.py build/signoff/pintherm/spec doc/img
	$(PYTHON) doc/timing/timing_diagram.py doc/img/timing.png

# the datasheet's tables of electrical characteristics and of the resolution modes, from the last sign-off run
datasheet-table:
	$(PYTHON) doc/datasheet_table.py build/signoff/pintherm/spec/values.csv > build/datasheet_table.rst
	mv build/datasheet_table.rst doc/datasheet_table.rst
	$(PYTHON) doc/resolution_table.py build/signoff/pintherm/spec/model > build/resolution_table.rst
	mv build/resolution_table.rst doc/resolution_table.rst
