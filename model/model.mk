# ============================================================================
# model.mk  recorded runs of the converter model and estimator
# ============================================================================

PYTHON ?= python3

# one BLAS thread a worker, two workers
MODEL_ENV  := OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 MKL_NUM_THREADS=1
MODEL_JOBS := 2

.PHONY: usersmile-distribution usersmile-knots linearity-record

usersmile-distribution:
	$(MODEL_ENV) $(PYTHON) -m model.record distribution doc/usersmile-distribution.md \
	    $$(git rev-parse --short HEAD) --seeds 500 --jobs $(MODEL_JOBS)

# knot spacing of the conversion form over 100 seeds
usersmile-knots:
	$(MODEL_ENV) $(PYTHON) -m model.record knots doc/usersmile-knots.md \
	    $$(git rev-parse --short HEAD) --seeds 100 --jobs $(MODEL_JOBS)

linearity-record:
	$(MODEL_ENV) $(PYTHON) -m model.record linearity doc/linearity-record.md \
	    $$(git rev-parse --short HEAD) --samples 500 --jobs $(MODEL_JOBS)
