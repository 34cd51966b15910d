# gds of the drawn core, never committed

LAYOUT_DIR := build/layout
LAYOUT_SRC := $(wildcard layout/*.py)
PYTHON_EXE ?= python3

.PHONY: layout

layout: $(LAYOUT_DIR)/thrax_core.gds

$(LAYOUT_DIR)/thrax_core.gds: $(LAYOUT_SRC) flow/layout.mk
	$(PYTHON_EXE) layout/thrax_core.py $(LAYOUT_DIR)
