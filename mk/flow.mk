# OPENROAD FLOW OF THE LOGIC
# The lane is hardened once and placed 16 times in the top. The routed top's picture is kept in
# doc/plots, the whole die and its middle.
.PHONY: flow

flow:
	bash flow/run.sh
	cp build/flow/routed_top.png doc/plots/flow_routed_top.png
	cp build/flow/routed_top-detail.png doc/plots/flow_routed_top_middle.png
