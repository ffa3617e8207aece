# OPENROAD FLOW OF THE LOGIC
# The lane is hardened once and placed 16 times in the top. Its runs and pictures stay in
# build/flow, and make datasheet copies the sign-off run's pictures to doc/plots.
.PHONY: flow

flow:
	bash flow/run.sh
