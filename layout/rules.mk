RULES_CELLS := dac sink_core aux_n aux_p sink_return source_return source_core

# the layout folder exists, so layout must be phony to be remade
.PHONY: rules layout

rules: layout
	python3 layout/rules.py $(RULES_CELLS:%=build/layout/%.gds)
