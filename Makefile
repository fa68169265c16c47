CORNER ?= tt
CONFIG := signoff/welsh.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sfdr settle noise offset trim loop_hold loop_sample loop_cm powerup transfer

.PHONY: test pytest signoff sfdr $(addprefix bench-,$(BENCHES)) clean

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

clean:
	rm -rf build
