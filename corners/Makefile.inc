# block benches at the corner crossings, outside CI

CROSSINGS := corners/crossings.toml
CROSSING_CORNERS := ss_cold_high,ff_hot_low,tt_rwcs_cbcs,tt_rbcs_cwcs

.PHONY: crossings

crossings: all $(ARRAY_PEX)
	$(SIGNOFF) sim -j 2 --out build/signoff/crossings $(CROSSINGS) column switch phase_gap vref_settle vref_ratio --corner $(CROSSING_CORNERS)
