# scamp -- fully differential switched-capacitor gain stage, IHP SG13G2.
# Tools the project needs, already on the machine: ngspice, signoff, and
# Icarus Verilog (iverilog, vvp) for the model.
# `make main` and `make test` each do all the set-up they need.

VENV   := build/venv
PY     := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/scamp.toml

.PHONY: main test signoff setup tools block layout rules crossings model clean

# the measurement code's Python, in a venv of the project's own
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

setup: tools $(VENV)/.done

# the machine's tools that no registry provides: fail clearly when one is missing
tools:
	@for t in ngspice signoff iverilog vvp; do command -v $$t >/dev/null || { echo "missing tool: $$t (see README)"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "missing kit: \$$PDK_ROOT/ihp-sg13g2"; exit 1; }

# the main job: the whole stage, every block as transistors, at the typical
# corner, over the main level sequence; prints the figures
main: setup layout
	signoff sim $(CONFIG) main --corner tt --samples 0

# the real-number model against the transistors at one corner, and the
# model's OTA rows: make model CORNER=ss_cold
model: setup layout
	signoff sim $(CONFIG) ota_model --corner $(CORNER) --samples 0 --out build/sim_ota_model_$(CORNER)
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/sim_model_$(CORNER)

# the measurement code's tests
test: setup
	$(PY) -m pytest -q tests

# the project's sign-off, whole (CI runs this)
signoff: setup layout
	signoff run $(CONFIG)

# one block bench at one corner, outside signoff (design work):
#   make block BENCH=ota_ac CORNER=ss_cold
# corners: tt ss_cold ff_hot, the crossings ff_hot_lowv ss_cold_bcs ff_hot_wcs,
# and the MOS skews sf_cold sf_hot fs_cold fs_hot
BENCH  ?= tg_ron
CORNER ?= tt
block: tools
	bash tools/blockbench.sh $(CORNER) bench/blocks/$(BENCH).sp

# the drawn cells, ota_fc cmfb_sc cap_array, as build/gds/CELL.gds
CELLS ?=
layout: setup
	$(PY) layout/draw.py $(CELLS) --out build/gds

# each block bench at the crossings of the ranges and the MOS skews, and the
# whole stage at ff, 1.08 V, 85 C and at the skews (tools/crossings.toml),
# recorded in doc/crossings.md (outside CI, two runs at a time)
crossings: setup layout
	bash tools/crossings.sh doc/crossings.md

# the project's own layout rules on the drawn cells: LU.b strictly, the
# spaces beside wide lines, vias wholly inside their metals, the capacitor
# groups' centroids
rules: layout
	$(PY) layout/rules.py --check --gds-dir build/gds

clean:
	rm -rf build
