# Block characterisation for the model

CHECKS += check-char

.PHONY: model-params-tt check-char

# The committed typical set takes about five CPU minutes, so no check regenerates it.
model-params-tt: channel
	$(PYTHON) scripts/gen_model_params.py --out tests/cases/model_params_tt.txt

check-char:
	$(PYTHON) tests/char/test_characterise.py
