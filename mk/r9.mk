# Lane at the slow corners with the data 5 ps (0.08 UI) early and late (review R9), outside CI

.PHONY: lane-r9

R9_RUNS := $(foreach c,ss_hot ss_cold,$(foreach s,early late,build/lane-r9/$(c)_$(s).txt))

# run with make -j4 to take the four lanes side by side; a failed lane is recorded and the others go on
lane-r9: $(R9_RUNS)
	@grep -H -E "^(errors|bits|sub_eye_height_mv|sub_eye_width_ui|threshold_margin_mv|status) " $(R9_RUNS)

build/lane-r9/%.txt: all
	@mkdir -p $(dir $@)
	@name=$(basename $(notdir $@)); corner=$${name%_*}; side=$${name##*_}; \
	  shift=$$( [ $$side = early ] && echo -0.08 || echo 0.08 ); \
	  $(PYTHON) benches/lane.py --corner $$corner --shift $$shift --tag r9_$$side > $@.tmp 2> $@.log; \
	  echo "status = $$?" >> $@.tmp; mv $@.tmp $@
