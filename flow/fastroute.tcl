# ============================================================================
# fastroute.tcl : global routing layers and capacity
# ============================================================================
# With tracks on the cells' grid, global routing leaves 30% of each layer
# for the detailed router, which then converges in few iterations.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
