# Global routing layers and capacities

# Keep half of metal1 for pin access
# With the platform's 0.2 on every layer, detailed routing met tens of thousands of metal1
# shorts, with nearly all wire on metal1 and metal2.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2-met5 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
