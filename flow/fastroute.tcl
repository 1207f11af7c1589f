# ------------------------------------------------------------------------------
# fastroute.tcl  global routing layers
# ------------------------------------------------------------------------------

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Metal2 also takes the Via1 landing of every cell pin, so global routes are
# kept mostly off it. Against 0.5 this halved the detailed routing time.
set_global_routing_layer_adjustment Metal2 0.9

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
