# ==============================================================================
# fastroute.tcl    Global-route layers and capacity
# ==============================================================================

set layers $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

# Global routing keeps 30% of each layer in reserve, for pin access on the
# denser tracks.
set_global_routing_layer_adjustment $layers 0.3
set_routing_layers -signal $layers
