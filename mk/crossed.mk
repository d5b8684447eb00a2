# Block benches and the lane at the crossed corners

.PHONY: crossed-corners crossed-lanes

# Fast transistors hot at low supply, and the passives against the transistors, beside tt and the slow corners at
# -40 and 125 C (the locked ss_cold and ss_hot, whose block decks sign-off does not run).
CROSSED_CORNERS := tt ss_hot ss_cold ff_hot_lv ss_hot_rc_low ss_cold_rc_low ff_cold_rc_high
CROSSED_DECKS := frontend_op frontend_cm_step frontend_ac ctle_ac ctle_compression vga_ac vga_compression \
  ladder_taps slicer_timing slicer_trim slicer_aperture div_check div_reset retimer_margin deser_order clock_phases
CROSSED_BENCHES := ring ring_drift bias
CROSSED_RUNS := $(foreach c,$(CROSSED_CORNERS),$(foreach d,$(CROSSED_DECKS) $(CROSSED_BENCHES),build/crossed/$(c)/$(d).txt))

# The ring and drift benches of one corner write the same ring header, so the drift bench waits for the ring
$(foreach c,$(CROSSED_CORNERS),$(eval build/crossed/$(c)/ring_drift.txt: | build/crossed/$(c)/ring.txt))

# run with make -j to use the cores; a failed deck is recorded and the others go on
crossed-corners: $(CROSSED_RUNS)
	$(PYTHON) scripts/crossed_summary.py --self-test
	$(PYTHON) scripts/crossed_summary.py $(CROSSED_RUNS)

build/crossed/%.txt:
	@mkdir -p $(dir $@)
	@corner=$(word 3,$(subst /, ,$@)); deck=$(basename $(notdir $@)); \
	  if [ -f benches/$$deck.py ]; then \
	    $(PYTHON) benches/$$deck.py --corner $$corner > $@.tmp 2> $@.log; status=$$?; \
	  else \
	    benches/run_deck.sh benches/$$deck.sp $$corner > $@.tmp 2> $@.log; status=$$?; \
	  fi; \
	  echo "status = $$status" >> $@.tmp; mv $@.tmp $@

# The whole lane, trained on the model at the crossing, at the four crossings
CROSSED_LANE_RUNS := $(foreach c,ff_hot_lv ss_hot_rc_low ss_cold_rc_low ff_cold_rc_high,build/crossed-lanes/$(c).txt)

# run with make -j4 to take the four lanes side by side; a failed lane is recorded and the others go on
crossed-lanes: $(CROSSED_LANE_RUNS)
	@grep -H -E "^(errors|bits|sub_eye_height_mv|sub_eye_width_ui|threshold_margin_mv|lock_phase_error_ps|model_height_error_pct|model_lock_time_us|status) " $(CROSSED_LANE_RUNS)

build/crossed-lanes/%.txt: all
	@mkdir -p $(dir $@)
	@corner=$(basename $(notdir $@)); \
	  $(PYTHON) benches/lane.py --corner $$corner > $@.tmp 2> $@.log; \
	  echo "status = $$?" >> $@.tmp; mv $@.tmp $@
