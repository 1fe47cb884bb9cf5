# At 0.3, as the kit's notes give it, the first detailed pass left 900 violations on Metal2 and
# the router took 16 core-minutes; 0.7 moves wires to Metal4 and Metal5 and needs three passes.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.7
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
