# met1 carries the rails and most pin access, so the global router leaves it
# more room than the other layers, to ease the detailed router's first passes.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
