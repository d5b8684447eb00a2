# Threshold margin with the trimmed slicer offset, from the model and offset benches of the last sign-off run
CHECKS += check-offset-margin

.PHONY: check-offset-margin offset-margin
check-offset-margin:
	$(PYTHON) scripts/offset_margin.py --self-test

offset-margin: all
	@mkdir -p build/offset-margin
	$(PYTHON) scripts/offset_margin.py --run build/signoff/baize/spec | tee build/offset-margin/table.md
