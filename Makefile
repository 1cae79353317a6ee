# ============================================================================
# Makefile  build, benches and sign-off of sram16x16
# ============================================================================

PYTHON ?= python3

.PHONY: all models

all: models

models:
	$(PYTHON) synth/models.py build/models
