# Reference spur bench: the typical corner alone, or every corner and ten mismatch samples
SPUR_OUT := $(BUILD)/spur
SPUR_CONFIG ?= signoff/tilesynth.toml

.PHONY: spur spur-all spur-floor

spur: measure
	signoff sim $(SPUR_CONFIG) spur --corner tt --samples 0 --out $(SPUR_OUT)/tt

# One bench at a time, because each runs two ngspice processes while it fits the gain.
# The samples run includes the typical corner itself.
spur-all: measure
	signoff sim -j 1 $(SPUR_CONFIG) spur --corner slow,fast --samples 0 --out $(SPUR_OUT)/corners
	signoff sim -j 1 $(SPUR_CONFIG) spur --corner tt --samples 10 --out $(SPUR_OUT)/samples

# The pump tri-stated: Vctrl's swing over the measured periods bounds the simulator's floor.
# The run prints no ref_spur_dbc, so signoff exits non-zero and the bench's own log decides.
spur-floor: measure
	-SPUR_HIZ=1 signoff sim $(SPUR_CONFIG) spur --corner tt --samples 0 --out $(SPUR_OUT)/floor
	@log=$(SPUR_OUT)/floor/spec/spur/tt/command.log; \
	  grep -E '^floor_(swing_nv|bound_dbc) = ' $$log || { echo "error: the floor run did not finish, see $$log" >&2; exit 1; }
