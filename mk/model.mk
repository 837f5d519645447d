# Noise model: the model bench

.PHONY: model-bench model-bench-low

# signoff runs this once a corner with SIGNOFF_* set, outside any make that set PYTHON,
# so the project's own environment is taken when it exists
MODEL_PYTHON := $(if $(wildcard build/venv/bin/python),build/venv/bin/python,$(PYTHON))

# one core: numpy's BLAS would otherwise take every core it finds
model-bench:
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 MKL_NUM_THREADS=1 $(MODEL_PYTHON) -m model.bench high

model-bench-low:
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 MKL_NUM_THREADS=1 $(MODEL_PYTHON) -m model.bench low
