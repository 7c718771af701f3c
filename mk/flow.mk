# Controller through the kit's OpenROAD flow on sky130hd; prints the slack, routing, area and power figures

.PHONY: flow
flow:
	bash flow/run.sh
