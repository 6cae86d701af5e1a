# ======================================================================================================================
# fastroute.tcl  Global routing layers and capacity
# ======================================================================================================================

# A third of each layer's capacity is held back, which keeps global routes to what the detailed router can
# finish on this block.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
