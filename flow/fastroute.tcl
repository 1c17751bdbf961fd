# Global routing layers

# Keep most signal wiring off met1, which also carries the rails and every
# pin's landing. At the stock 20% derate the router put 41% of met1 to use and
# left met3 and met4 below 10%, and the detailed router spent its passes on
# met1 shorts.
set_global_routing_layer_adjustment met1 0.7
set_global_routing_layer_adjustment met2 0.5
set_global_routing_layer_adjustment met3-met5 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
