# swaplane
CORNER ?= tt
PYTHON ?= python3
LENGTH_MM ?= 20

.PHONY: lane test benches ring channel clean

lane:
	$(PYTHON) -m model.signoff_bench lane --corner $(CORNER)

ring:
	$(PYTHON) -m model.ring --corner $(CORNER)

benches:
	$(PYTHON) -m model.benches --corner $(CORNER)

channel:
	$(PYTHON) -m model.channel --spice benches/channel_20mm.sp --length-mm $(LENGTH_MM) --plot doc/channel_loss.png

test:
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf build
