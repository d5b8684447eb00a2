# Block margins at single and doubled wire loads, outside CI

.PHONY: wire2-margins

# The slicer resolution and the retimer setup and hold at the four corners, each at wire_scale 1.0 and 2.0; the
# lane and ring figures of both wire scales come from the sign-off run
WIRE2_CORNERS := tt ss_hot ss_cold ff_cold
WIRE2_DECKS := slicer_timing retimer_margin
WIRE2_RUNS := $(foreach c,$(WIRE2_CORNERS),$(foreach w,1 2,$(foreach d,$(WIRE2_DECKS),build/wire2/$(c)_w$(w)/$(d).txt)))

# run with make -j to use the cores; a failed deck is recorded and the others go on
wire2-margins: $(WIRE2_RUNS)
	$(PYTHON) scripts/crossed_summary.py $(WIRE2_RUNS)

build/wire2/%.txt:
	@mkdir -p $(dir $@)
	@point=$(word 3,$(subst /, ,$@)); corner=$${point%_w*}; wire=$${point##*_w}; deck=$(basename $(notdir $@)); \
	  WIRE_SCALE=$$wire benches/run_deck.sh benches/$$deck.sp $$corner > $@.tmp 2> $@.log; status=$$?; \
	  echo "status = $$status" >> $@.tmp; mv $@.tmp $@

# Lane with every wire load doubled at tt and ff_cold, outside CI; sign-off runs it at the slow corners

.PHONY: wire2-lanes

WIRE2_LANE_RUNS := $(foreach c,tt ff_cold,build/wire2-lanes/$(c).txt)

# run with make -j2 to take both lanes side by side; a failed lane is recorded and the other goes on
wire2-lanes: $(WIRE2_LANE_RUNS)
	@grep -H -E "^(errors|bits|sub_eye_height_mv|sub_eye_width_ui|threshold_margin_mv|energy_pj_per_bit|model_height_error_pct|model_lock_time_us|char_cpu_s|status) " $(WIRE2_LANE_RUNS)

build/wire2-lanes/%.txt: all
	@mkdir -p $(dir $@)
	@corner=$(basename $(notdir $@)); \
	  WIRE_SCALE=2.0 $(PYTHON) benches/lane.py --corner $$corner > $@.tmp 2> $@.log; \
	  echo "status = $$?" >> $@.tmp; mv $@.tmp $@
