# ---------------------------------------------------------------------------
# fastroute.tcl  global routing layers and capacity
# ---------------------------------------------------------------------------

# Taken with the tracks on the cells' grid (make_tracks.tcl), this larger
# adjustment than the platform's cut the routing time to a third.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
