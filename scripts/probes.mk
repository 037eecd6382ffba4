# Probe cells and their drawn sign-off

.PHONY: probes probes-signoff

PROBE_SOURCES := $(sort $(wildcard tests/cases/probes/*.cell))
PROBES_CONFIG := signoff/probes.toml
PROBES_CHECKS := drc,abutment,lvs,pex,lef,original

# Generate every probe from a clean folder, then name those that failed
probes: cells
	@[ -n "$(PROBE_SOURCES)" ] || { echo "probes: no tests/cases/probes/*.cell found"; exit 1; }
	@rm -rf build/probes
	@mkdir -p build/probes/gds build/probes/lef
	@failed=""; \
	for source in $(PROBE_SOURCES); do \
	  name=$$(basename $$source .cell); \
	  $(OXTREL) cell --rules $(RULES) $$source \
	    --gds build/probes/gds/$$name.gds --lef build/probes/lef/$$name.lef \
	    || { echo "probes: $$name failed"; failed="$$failed $$name"; }; \
	done; \
	if [ -n "$$failed" ]; then echo "probes: not generated:$$failed"; exit 1; fi

# Judge the probes' drawn views; only a partial verdict with exit 0 passes
probes-signoff: probes
	$(call partial_signoff,$(PROBES_CONFIG),$(PROBES_CHECKS),build/probes-signoff.out,probes-signoff)
