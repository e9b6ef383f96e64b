# Global routing layers

# Most of the detailed router's first-pass shorts were on met1, where the cells' pins are
# reached, so the global router leaves most of met1's tracks free.
set_global_routing_layer_adjustment met1 0.8
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
