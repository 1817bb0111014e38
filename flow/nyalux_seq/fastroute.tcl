# ============================================================================
# fastroute.tcl  Global routing layers and their capacity
# ============================================================================
# 30 % of each layer's capacity is held back from global routing, so that the
# detailed router has room on the cells' grid of tracks.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
