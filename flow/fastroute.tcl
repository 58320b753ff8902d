# Capacity that global routing leaves unused on each layer. With 0.3 on every layer it put 27% of Metal2's
# capacity to use against 1.8% of Metal4's, and detailed routing spent 1735 CPU s on Metal2 shorts and spacing
# faults; at these values it took 850.
set_global_routing_layer_adjustment Metal2 0.6
set_global_routing_layer_adjustment Metal3 0.4
set_global_routing_layer_adjustment Metal4-Metal5 0.2
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
