# Metal2 and Metal3 are kept emptier than the stock 0.3, so that more routes go up to Metal4 and Metal5.
# Detailed routing then took 3.8 minutes instead of 4.8.
set_global_routing_layer_adjustment Metal2 0.6
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
