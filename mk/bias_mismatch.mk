# Tap spacing under mismatch of bias_gen and the tap ladder, outside CI

.PHONY: bias-mismatch

BIAS_MISMATCH_CORNERS ?= tt ss_hot ss_cold ff_cold

UNIT_TESTS += tests/unit/test_bias_mismatch.py

# 40 seeds a corner, one corner after another
bias-mismatch:
	@set -e; for corner in $(BIAS_MISMATCH_CORNERS); do \
	  echo "bias-mismatch: $$corner"; $(PYTHON) benches/bias_mismatch.py --corner $$corner; done
