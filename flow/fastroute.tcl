# ----------------------------------------------------------------------------
# fastroute.tcl  global routing layers and capacity of the Boxtick logic
# ----------------------------------------------------------------------------
# The kit's 0.2 reserve let global route fill met1, and the detailed router then spent its
# iterations on met1 shorts. Half of met1 and a third of the layers above are held back.
set_global_routing_layer_adjustment met1 0.50
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.30

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
