# hadtile build

PYTHON ?= python3
CONFIG := signoff/sar_adc8.toml

.PHONY: all devices cells test pytest signoff extract clean

all: cells

devices:
	$(PYTHON) -m hadtile.devices

cells: devices
	$(PYTHON) -m hadtile.build

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: pytest signoff

extract: cells
	signoff extract $(CONFIG)

clean:
	rm -rf build
