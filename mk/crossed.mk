# Block benches at the crossed corners

.PHONY: crossed-corners

# Fast transistors hot at low supply, and the passives against the transistors, beside tt and the slow corners at
# -40 and 125 C (the locked ss_cold and ss_hot, whose block decks sign-off does not run).
CROSSED_CORNERS := tt ss_hot ss_cold ff_hot_lv ss_hot_rc_low ss_cold_rc_low ff_cold_rc_high
CROSSED_DECKS := frontend_op frontend_cm_step ctle_ac vga_ac vga_compression ladder_taps slicer_timing \
  slicer_trim div_check div_reset retimer_margin deser_order clock_phases
CROSSED_RUNS := $(foreach c,$(CROSSED_CORNERS),$(foreach d,$(CROSSED_DECKS),build/crossed/$(c)/$(d).txt)) \
  $(foreach c,$(CROSSED_CORNERS),build/crossed/$(c)/ring.txt)

# run with make -j to use the cores; a failed deck is recorded and the others go on
crossed-corners: $(CROSSED_RUNS)
	$(PYTHON) scripts/crossed_summary.py --self-test
	$(PYTHON) scripts/crossed_summary.py $(CROSSED_RUNS)

build/crossed/%.txt:
	@mkdir -p $(dir $@)
	@corner=$(word 3,$(subst /, ,$@)); deck=$(basename $(notdir $@)); \
	  if [ $$deck = ring ]; then \
	    $(PYTHON) benches/ring.py --corner $$corner > $@.tmp 2> $@.log; status=$$?; \
	  else \
	    benches/run_deck.sh benches/$$deck.sp $$corner > $@.tmp 2> $@.log; status=$$?; \
	  fi; \
	  echo "status = $$status" >> $@.tmp; mv $@.tmp $@
