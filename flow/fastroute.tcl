# ----------------------------------------------------------------------------
# fastroute.tcl  global routing layers and capacity of the Boxtick logic
# ----------------------------------------------------------------------------
# Global route fills the lowest layers first. With the kit's 0.2 reserve, and again with half of
# met1 held back, met1 and met2 carried nine tenths of the wire and the detailed router spent its
# iterations on met1 shorts. Most of met1 is now kept for pin access, and the long routes climb to
# met3 and met4.
set_global_routing_layer_adjustment met1 0.85
set_global_routing_layer_adjustment met2 0.50
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.30

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
