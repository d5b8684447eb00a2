# Block characterisation for the model

CHECKS += check-char

.PHONY: model-params-tt check-char

# The committed typical set takes about five CPU minutes, so no check regenerates it.
model-params-tt: channel
	$(PYTHON) scripts/gen_model_params.py --out tests/cases/model_params_tt.txt

check-char:
	$(PYTHON) tests/char/test_characterise.py

# Whole lane clock deck against the split decks that the characterisation takes, outside CI.
# Each corner costs about ten CPU minutes, so run it with make -j4.
CLOCK_CHECK_CORNERS := tt ss_hot ss_cold ff_cold
CLOCK_CHECK_RUNS := $(addprefix clock-deck-check-,$(CLOCK_CHECK_CORNERS))

.PHONY: clock-deck-check $(CLOCK_CHECK_RUNS)

clock-deck-check: $(CLOCK_CHECK_RUNS)
	@for corner in $(CLOCK_CHECK_CORNERS); do echo "clock-deck-check: $$corner"; \
	  cat build/clock-deck-check/$$corner.txt; done

$(CLOCK_CHECK_RUNS): clock-deck-check-%: channel
	@mkdir -p build/clock-deck-check
	@echo "clock-deck-check: $* started"
	@$(PYTHON) benches/characterise.py --corner $* --clock-deck-check > build/clock-deck-check/$*.part \
	  2> build/clock-deck-check/$*.log || { tail -n 3 build/clock-deck-check/$*.log; exit 1; }
	@mv build/clock-deck-check/$*.part build/clock-deck-check/$*.txt
