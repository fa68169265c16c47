CORNER ?= tt
CONFIG := signoff/welsh.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sfdr settle noise offset trim loop_hold loop_sample loop_cm powerup transfer clkgen cmfb
CROSSING_BENCHES := clkgen cmfb loop_hold loop_sample trim transfer
CROSSINGS := ff_hot_low ss_passives_bcs ff_passives_wcs

.PHONY: test pytest signoff sfdr crossings $(addprefix bench-,$(BENCHES)) clean

# The test command of the project: unit tests, then the whole sign-off.
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# The main job: the SFDR record at one corner.
sfdr: bench-sfdr

$(addprefix bench-,$(BENCHES)): bench-%:
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Outside CI: each block's short bench at the crossings the locked corners leave out.
crossings:
	for corner in $(CROSSINGS); do \
	  signoff sim runs/crossings.toml $(CROSSING_BENCHES) --corner $$corner --out build/crossings/$$corner || exit 1; \
	done

clean:
	rm -rf build
