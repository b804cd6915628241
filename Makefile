PYTHON ?= python3
CORNER ?= tt
REPORT ?= build/signoff
PROCESS ?= ss

.PHONY: setup test lane channel plots signoff datasheet crossed offset_drift drift_reverse layout layout_png clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: setup channel
	$(PYTHON) -m pytest -q tests

lane: setup channel
	signoff sim signoff/akesil.toml lane --corner $(CORNER)

channel:
	$(PYTHON) channel/coils.py --turns 2 --width-um 10 --spacing-um 5 --gap-um 325 --out channel/coils.spice

plots: setup
	$(PYTHON) channel/coils.py --turns 2 --width-um 10 --spacing-um 5 --gap-um 325 --plot doc/channel_loss.png
	$(PYTHON) -m akesil.plots --out doc

# RUN names the sign-off run whose reports are in REPORT, for example RUN="CI run of commit 332abb0"
datasheet:
	$(PYTHON) -m akesil.datasheet --run "$(RUN)" --report $(REPORT)

crossed: setup channel
	$(PYTHON) -m akesil.crossed

offset_drift: setup
	$(PYTHON) -m akesil.offset --drift ss --seed 1

drift_reverse: setup channel
	$(PYTHON) -m akesil.drift --process $(PROCESS) --train hot --reference

signoff: setup channel layout
	signoff run signoff/rx_afe.toml
	signoff run signoff/akesil.toml

layout:
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/rx_afe.py

layout_png: layout
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/render.py

clean:
	rm -rf build
