# Global routing: Metal2 to Metal5 for signals, each layer's capacity reduced by 30 % (the platform
# reduces it by 5 %), so that the global routes leave the detailed router room.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
