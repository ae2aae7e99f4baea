# Global routing on Metal2 to Metal5. A layer adjustment of 0.3 (30 % of each layer's
# capacity held back) leaves the detailed router room to work on the tracks of
# make_tracks.tcl; the platform's 0.05 leaves congestion to the detailed router.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
