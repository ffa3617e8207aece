# PARASITICS AFTER GLOBAL ROUTING
# Run by the flow after the lane's global routing (POST_GLOBAL_ROUTE_TCL). The wires' parasitics
# as the global route estimates them, which the timing repair of that step used, are written out
# so that flow/run.sh can time the lane before it is detail-routed. The design is not changed.
estimate_parasitics -global_routing -spef_file $::env(RESULTS_DIR)/5_1_grt.spef
