# Melora controller global routing

# Hold back 30% of each layer's capacity, against the platform's 5%. With the tracks of make_tracks.tcl, this
# cut the block's routing from 103 s to 34 s.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
